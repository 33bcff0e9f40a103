* ----------------------------------------------------------------------------
* ccia_loop.cir   CCIA with bridge and integrator 1 load, chop static
* ----------------------------------------------------------------------------

* supply, references and the bias cell
vsupply vdd        0 {vdd}
vvcm    vcm_source 0 0.9
rvcm    vcm_source vcm 100
xbias   vdd 0 ibias spare_ota1 spare_ota2 spare_phase bias

* bridge, 1 kOhm a side at a common mode of vdd/2
vbridge bridge 0 {vdd/2}
rbridgep bridge inp 1k
rbridgen bridge inn 1k

* choppers held in the chop phase, reset released
vchop   chop_source  0 {vdd}
rchop   chop_source  chop 100
vchopb  chopb_source 0 0
rchopb  chopb_source chopb 100
vreset  reset_source 0 0
rreset  reset_source reset 1k

* feedback DAC and offset DAC plates parked at vcm through their switches
rdacp   vcm dacp 1k
rdacn   vcm dacn 1k
roffp3  vcm offp3 3k
roffp2  vcm offp2 3k
roffp1  vcm offp1 3k
roffp0  vcm offp0 3k
roffn3  vcm offn3 3k
roffn2  vcm offn2 3k
roffn1  vcm offn1 3k
roffn0  vcm offn0 3k

* R1 of integrator 1 into its virtual ground at 0.9 V
vsum    sum 0 0.9
xr1p    outp sum 0 sky130_fd_pr__res_high_po_0p35 l=200
xr1n    outn sum 0 sky130_fd_pr__res_high_po_0p35 l=200

xdut vdd 0 inp inn outp outn dacp dacn offp3 offp2 offp1 offp0 offn3 offn2 offn1 offn0
+ chop chopb reset ibias vcm ccia
