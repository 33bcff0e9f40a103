# ----------------------------------------------------------------------------
# characterise.py   model parameters from transistor benches at one corner
# ----------------------------------------------------------------------------
"""Runs the block benches that give the model its parameters.

Each deck is run as signoff runs it, with the corner's header and the cells
of the calling bench (the drawn CCIA extracted), in a folder of its own under
$SIGNOFF_DIR. Nothing is cached, so every model bench characterises its own
corner.
"""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

from benches import integrator1_loop, integrator2_loop, loop
from measure import loopgain

ROOT = Path(__file__).resolve().parents[1]
CHOP_HALF_PERIOD_NS = 2500.0
REFERENCE_MV = 900.0  # refp - refn, the DAC plate step
PERIOD_NS = 500.0
MAX_BREAK_NS = 20.0            # non-overlap of the chopper phases, 5 to 10 ns by its row
POLY_NOISE_RANGE = (0.8, 1.25)  # poly against ideal resistor noise; temperature moves it by 5%

# Figures that a deck prints as "name = number"
FIGURE = re.compile(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
TROUBLE = re.compile(r"(?im)^.*(\berror\b|aborted|timestep too small|singular matrix).*$")

# The phase bench's circuit up to its first chop edge, and the DAC pulse of
# the period after it: half the transient of the full bench.
PHASE_CONTROL = """.control
tran 0.5n 3.0u
let half = vecmax(v(vdd)) / 2
meas tran rz_rise  trig v(dac_phase) val=$&half fall=1 td=2.3u targ v(chopb)     val=$&half fall=1 td=2.3u
meas tran dac_rise trig v(chop)      val=$&half rise=1 td=2.3u targ v(dac_phase) val=$&half rise=1 td=2.3u
meas tran delay_run trig v(clk_in)    val=$&half rise=1 td=2.55u targ v(dac_phase) val=$&half rise=1 td=2.55u
meas tran width_run trig v(dac_phase) val=$&half rise=1 td=2.55u targ v(dac_phase) val=$&half fall=1 td=2.55u
let gap_rz_ns = rz_rise * 1e9
echo gap_rz_ns = $&gap_rz_ns
let gap_dac_ns = dac_rise * 1e9
echo gap_dac_ns = $&gap_dac_ns
let te_ns = delay_run * 1e9
echo te_ns = $&te_ns
let dac_width_ns = width_run * 1e9
echo dac_width_ns = $&dac_width_ns
.endc
"""


# The same at a 5 ns step, for the model search and INL benches. te moves by
# up to 1.3 ns and the pulse by up to 0.35 ns, which neither the search's
# 21 uV steps nor the INL's start scatter of about 3 ppm can see.
PHASE_SHORT_CONTROL = PHASE_CONTROL.replace("tran 0.5n 3.0u", "tran 5n 3.0u")


# The settling bench's circuit at twice its step. The slow time constant
# reads 0.01% short of the bench's run and the error's area 0.02%, at less
# than half its cost.
SETTLE_CONTROL = """.control
tran 0.2n 1.45u 0 0.4n
let out = v(outp) - v(outn)
meas tran base   find out at=0.99u
meas tran pulse  find out at=1.249u
meas tran final  find out at=1.45u
let error = out - final
let one_pct = 0.01 * (pulse - final)
let tenth_pct = 0.001 * (pulse - final)
meas tran at_one_pct   when error=$&one_pct   cross=1 td=1.25u
meas tran at_tenth_pct when error=$&tenth_pct cross=1 td=1.25u
meas tran area integ error from=1.25u to=1.45u
let tau_ns = 1e9 * (at_tenth_pct - at_one_pct) / ln(10)
let area_ns = 1e9 * area / (pulse - final)
let pulse_mv = 1e3 * (pulse - base)
echo tau_ns = $&tau_ns
echo area_ns = $&area_ns
echo pulse_mv = $&pulse_mv
.endc
"""


# The CCIA's DC feedback, the pseudo-resistor across Cfb, from the low corner
# of the same static-chopper circuit that the noise bench holds
PSEUDO_CONTROL = """.control
op
ac dec 10 1u 1meg
let gain = mag(v(outp) - v(outn))
meas ac mid find gain at=100k
let corner = mid / sqrt(2)
meas ac low_corner when gain=$&corner cross=1
let pseudo_tau_us = 1e6 / (2 * pi * low_corner)
echo pseudo_tau_us = $&pseudo_tau_us
.endc
"""


# The integrator 1 chop-loss bench's circuit over its first two chop edges,
# one to each phase, at a 2 ns step. The loss reads 0.0170% at typical as
# the bench's six edges at 0.5 ns do; at slow_cold both runs read a few
# thousandths of a percent, where the figure is at the solver's resolution.
CHOP_LOSS_CONTROL = """.control
tran 2n 9.5u 0 2n
let vd = v(outp) - v(outn)
linearize vd
let step = 2n
let worst = 0
let edge = 0
while edge < 2
  let at = 5u + edge * 2.5u
  let ia = floor((at - 1.0u) / step + 0.5)
  let ib = floor((at - 0.2u) / step + 0.5)
  let ic = floor((at + 0.5u) / step + 0.5)
  let id = floor((at + 1.3u) / step + 0.5)
  let before = vd[ib] + (vd[ib] - vd[ia]) * 0.2 / 0.8
  let after = vd[ic] - (vd[id] - vd[ic]) * 0.5 / 0.8
  let share = 100 * abs(after - before) / abs(before)
  if share > worst
    let worst = share
  end
  let edge = edge + 1
end
echo eps_pct = $&worst
.endc
"""


# The offset DAC bench at a 10 ns internal step in place of 5 ns. The span
# reads 2.4 uV lower and code 0 0.3 uV higher than the bench, far inside the
# 21 uV steps of the model search's 80-clock reading.
SPAN_CONTROL = """.control
tran 1n 66u 0 10n
let out = v(outp) - v(outn)
meas tran zero     avg out from=11u to=21u
meas tran step     avg out from=26u to=36u
meas tran positive avg out from=41u to=51u
meas tran negative avg out from=56u to=66u
let gain = (step - zero) / 5m
let code0_uv = 1e6 * zero / gain
let span_positive = 1e3 * (positive - zero) / gain
let span_negative = -1e3 * (negative - zero) / gain
echo code0_uv = $&code0_uv
echo span_mv = $&span_positive
echo span_mv = $&span_negative
.endc
"""


# The quantizer bench's circuit with a 50 ps print step, which caps the
# internal step. The decision delay reads 0.3 to 1.1% short of a 10 ps run at
# the three corners. The model only needs the bit to settle before the DAC
# phase, te after the clock, so that error leaves every model figure alone.
QUANTIZER_CONTROL = """.control
tran 0.05n 1.15u
let half = vecmax(v(vdd)) / 2
meas tran positive trig v(clk) val=$&half rise=1 td=590n targ v(q) val=$&half rise=1 td=590n
meas tran negative trig v(clk) val=$&half rise=1 td=1.09u targ v(q) val=$&half fall=1 td=1.09u
let delay_ns = max(positive, negative) * 1e9
echo delay_ns = $&delay_ns
.endc
"""


# The offset DAC bench's circuit up to the end of its 5 mV step: code 0
# through the chop edges, referred to the input by the chopped gain
RESIDUAL_CONTROL = """.control
tran 1n 36u 0 5n
let out = v(outp) - v(outn)
meas tran zero avg out from=11u to=21u
meas tran step avg out from=26u to=36u
let gain = (step - zero) / 5m
let code0_uv = 1e6 * zero / gain
echo code0_uv = $&code0_uv
.endc
"""


# The integrator swing benches' sweep, walked outward from zero in 40 mV
# steps and stopped one point past the half-gain level on each side; a side
# that never reaches it prints no swing, so the group fails. Every
# operating point falls back on gmin or source stepping, so the points cost
# most; 20 mV steps took 62 CPU-s at slow_cold and moved integrator 1's clip
# level by 0.2 mV. Each point is solved once, in its AC run, which keeps its
# operating point as the plot before its own.
SWING_CONTROL = """.options keepopinfo
.control
let gain_at = vector(2)
let level_at = vector(2)
let swing_of = vector(2)
alter vinp dc = 0.9
alter vinn dc = 0.9
ac lin 1 10 10
let a = real(mag((v(outp) - v(outn)) / (v(xdut.sumn) - v(xdut.sump))))
set gain_text = $&a
setplot const
let gain_zero = $gain_text
destroy all
let side = 0
while side < 2
  let direction = 1 - 2 * side
  let last_gain = gain_zero
  let last_output = 0
  let swing_of[side] = -1
  let k = 1
  while k <= {steps}
    let level = direction * k * 0.04
    alter vinp dc = 0.9 + level / 2
    alter vinn dc = 0.9 - level / 2
    ac lin 1 10 10
    let a = real(mag((v(outp) - v(outn)) / (v(xdut.sumn) - v(xdut.sump))))
    set gain_text = $&a
    setplot previous
    let vod = v(outp) - v(outn)
    set vod_text = $&vod
    setplot const
    destroy all
    let gain = $gain_text
    let output = $vod_text
    if gain < gain_zero / 2
      let share = (last_gain - gain_zero / 2) / (last_gain - gain)
      let swing_of[side] = abs(last_output + share * (output - last_output)) / 2
      break
    end
    let last_gain = gain
    let last_output = output
    let k = k + 1
  end
  let side = side + 1
end
let swing_v = min(swing_of[0], swing_of[1])
let ota_gain_db = db(gain_zero)
echo ota_gain_db = $&ota_gain_db
if swing_v > 0
  echo swing_v = $&swing_v
end
.endc
"""


def _circuit(deck_lines):
    """A deck body up to its .control block."""
    return deck_lines[:next(k for k, line in enumerate(deck_lines) if line.strip().lower() == ".control")]


class CharacteriseError(Exception):
    """A bench gave no parameter."""


def _body(deck):
    """A deck's lines without its title (a .sp deck's first line) or .end, includes made absolute."""
    lines = []
    text = deck.read_text().splitlines()
    for line in text[1:] if deck.suffix == ".sp" else text:
        if line.strip().lower() == ".end":
            continue
        found = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if found:
            target = next((base / found[1] for base in (ROOT, deck.parent) if (base / found[1]).is_file()), None)
            if target is None:
                raise CharacteriseError(f"{deck}: no file {found[1]}")
            line = f".include {target.resolve()}"
        lines.append(line)
    return lines


def figures(text):
    """{name: value} of every "name = number" line; a name printed twice keeps its list."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    return found


def run_deck(name, lines, folder):
    """Runs one deck body in folder/name and returns its figures."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    deck = [f"* {name}, model characterisation",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            *lines, ".end"]
    (work / "run.sp").write_text("\n".join(deck) + "\n")
    with open(work / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "ngspice.log").read_text(errors="replace")
    trouble = TROUBLE.search(text)
    if done.returncode or trouble:
        raise CharacteriseError(f"ngspice failed in {work}: {trouble[0] if trouble else done.returncode}")
    return figures(text)


def _one(found, bench, name, pick=min):
    if name not in found:
        raise CharacteriseError(f"the {bench} bench printed no {name}")
    return pick(found[name])


# ----------------------------------------------------------------------------
# Parameters, one group a bench
# ----------------------------------------------------------------------------
def phase(folder, control=PHASE_CONTROL):
    """DAC framing and the chop edge. The model places its chop edge at the first
    chopper edge, gap_rz after the RZ start; the two gaps and the pulse must then
    leave a break-before-make gap of the chopper phases inside the period."""
    found = run_deck("phase", _circuit(_body(ROOT / "benches/phase.sp")) + control.splitlines(), folder)
    measured = {"te_ns": _one(found, "phase", "te_ns"),
                "dac_width_ns": _one(found, "phase", "dac_width_ns"),
                "gap_rz_ns": _one(found, "phase", "gap_rz_ns"),
                "gap_dac_ns": _one(found, "phase", "gap_dac_ns")}
    between = PERIOD_NS - measured["dac_width_ns"] - measured["gap_rz_ns"] - measured["gap_dac_ns"]
    if not 0.0 < between < MAX_BREAK_NS:
        raise CharacteriseError(f"the phase bench's gaps leave {between:.1f} ns between the chopper edges, "
                                f"not 0 to {MAX_BREAK_NS:g} ns")
    return measured


def _settling(found):
    tau_slow = _one(found, "ccia_settle", "tau_ns")
    at_one_pct_ns = _one(found, "ccia_settle", "at_one_pct") * 1e9 - 1250.0
    area_ns = _one(found, "ccia_settle", "area_ns")
    slow_share = 0.01 * math.exp(at_one_pct_ns / tau_slow)
    tau_fast = (area_ns - slow_share * tau_slow) / (1.0 - slow_share) if slow_share < 1.0 else -1.0
    if not 0.0 < slow_share < 1.0 or not 0.0 < tau_fast < tau_slow:
        raise CharacteriseError(f"the CCIA's return is not two decaying parts: slow share {slow_share:.3f}, "
                                f"area {area_ns:.2f} ns against {slow_share * tau_slow:.2f} ns of the slow part")
    return {"ccia_tau_slow_ns": tau_slow,
            "ccia_slow_share": slow_share,
            "ccia_tau_fast_ns": tau_fast,
            "ccia_dac_gain": abs(_one(found, "ccia_settle", "pulse_mv")) / REFERENCE_MV}


def phase_short(folder):
    return phase(folder, PHASE_SHORT_CONTROL)


def settling(folder):
    """Two time constants and the DAC's gain from the CCIA's return after a DAC pulse."""
    return _settling(run_deck("ccia_settle", _body(ROOT / "benches/ccia_settle.sp"), folder))


def settling_short(folder):
    return _settling(run_deck("ccia_settle", _circuit(_body(ROOT / "benches/ccia_settle.sp"))
                              + SETTLE_CONTROL.splitlines(), folder))


def front_end(folder):
    """Signal gain and input-referred white noise of the CCIA with integrator 1 behind it."""
    ccia = run_deck("ccia_noise", _body(ROOT / "benches/ccia_noise.sp"), folder)
    gain = _one(ccia, "ccia_noise", "gain_200khz")
    poly = _one(ccia, "ccia_noise", "poly_noise_ratio")
    if not POLY_NOISE_RANGE[0] < poly < POLY_NOISE_RANGE[1]:
        raise CharacteriseError(f"poly resistors make {poly:.3f} of their thermal noise in .noise, so the "
                                "front end's noise would read wrong")
    integrator = run_deck("integrator1_noise", _body(ROOT / "benches/integrator1_noise.cir"), folder)
    behind = _one(integrator, "integrator1_noise", "vn_int1_nv") / gain
    pseudo = run_deck("ccia_pseudo", _circuit(_body(ROOT / "benches/ccia_noise.sp")) + PSEUDO_CONTROL.splitlines(), folder)
    return {"ccia_gain": gain,
            "noise_nv": math.hypot(_one(ccia, "ccia_noise", "vn_nv", max), behind),
            "pseudo_tau_us": _one(pseudo, "ccia_pseudo", "pseudo_tau_us")}


def chop_loss(folder):
    found = run_deck("integrator1_eps", _body(ROOT / "benches/integrator1_eps.sp"), folder)
    return {"int1_eps_pct": _one(found, "integrator1_eps", "eps_pct", max)}


def chop_loss_short(folder):
    found = run_deck("integrator1_eps", _circuit(_body(ROOT / "benches/integrator1_eps.sp"))
                     + CHOP_LOSS_CONTROL.splitlines(), folder)
    return {"int1_eps_pct": _one(found, "integrator1_eps", "eps_pct", max)}


def _offset_span(found):
    return {"offset_span_mv": _one(found, "offset_dac", "span_mv"),
            "residual_offset_uv": _one(found, "offset_dac", "code0_uv")}


def offset_span(folder):
    return _offset_span(run_deck("offset_dac", _body(ROOT / "benches/offset_dac.sp"), folder))


def offset_span_short(folder):
    return _offset_span(run_deck("offset_dac", _circuit(_body(ROOT / "benches/offset_dac.sp"))
                                 + SPAN_CONTROL.splitlines(), folder))


def residual(folder):
    found = run_deck("residual", _circuit(_body(ROOT / "benches/offset_dac.sp")) + RESIDUAL_CONTROL.splitlines(), folder)
    return {"residual_offset_uv": _one(found, "residual", "code0_uv")}


def passives(folder):
    found = run_deck("passives", _body(ROOT / "benches/model_passives.cir"), folder)
    return {name: _one(found, "model_passives", name) for name in ("r1c1_ns", "r2c2_ns", "rz_over_r2")}


def loop_crossover_mhz(name, circuit, cell, instance, breaks, folder):
    """Differential loop-gain crossover of an OTA in its integrator, as its loop bench splits it."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    try:
        loop.simulate(work, ROOT / circuit, cell, instance, breaks, f"{name}, model characterisation")
        frequency, ratio = loop.ratios(work)["dm"]
        return loopgain.margin(frequency, ratio)[1] / 1e6
    except loopgain.LoopError as error:
        raise CharacteriseError(f"{name}: {error}") from None


def _integrator(folder, number, steps, cell, drivers):
    """OTA gain and clip level from the swing bench, bandwidth from the loop bench."""
    name = f"integrator{number}"
    swing = run_deck(f"{name}_swing", _circuit(_body(ROOT / f"benches/{name}_swing.sp"))
                     + SWING_CONTROL.replace("{steps}", str(steps)).splitlines(), folder)
    crossover = loop_crossover_mhz(f"{name}_loop", f"benches/{name}_loop.cir", cell, "xdut.xota", drivers, folder)
    return {f"ota{number}_gain_db": _one(swing, f"{name}_swing", "ota_gain_db"),
            f"ota{number}_ugf_mhz": crossover,
            f"int{number}_swing_v": _one(swing, f"{name}_swing", "swing_v")}


def integrator1(folder):
    return _integrator(folder, 1, 40, "ota_miller", integrator1_loop.DRIVERS)


def integrator2(folder):
    return _integrator(folder, 2, 35, "ota_folded", integrator2_loop.DRIVERS)


def ccia_clip(folder):
    """Differential output level of the CCIA where its gain has halved."""
    found = run_deck("ccia_swing", _body(ROOT / "benches/ccia_swing.sp"), folder)
    return {"ccia_clip_v": 2.0 * _one(found, "ccia_swing", "swing_v")}


def quantizer_delay(folder):
    found = run_deck("quantizer", _circuit(_body(ROOT / "benches/quantizer.sp")) + QUANTIZER_CONTROL.splitlines(), folder)
    return {"quantizer_delay_ns": _one(found, "quantizer", "delay_ns")}


def quantizer_offset(folder):
    found = run_deck("quantizer_offset", _body(ROOT / "benches/quantizer_offset.sp"), folder)
    return {"quantizer_offset_mv": _one(found, "quantizer_offset", "offset_mv")}


GROUPS = {"phase": phase, "settling": settling, "front_end": front_end, "chop_loss": chop_loss,
          "offset_span": offset_span, "residual": residual, "passives": passives,
          "integrator1": integrator1, "integrator2": integrator2, "ccia_clip": ccia_clip,
          "quantizer_delay": quantizer_delay, "quantizer_offset": quantizer_offset}

# Shorter runs of four groups, for the benches whose figures stay inside
# their seed and start scatter with them. The quantization-noise figures of
# the model bench move with any change of these parameters, so that bench
# keeps the full runs.
SHORT_GROUPS = {"phase_short": phase_short, "settling_short": settling_short, "chop_loss_short": chop_loss_short,
                "offset_span_short": offset_span_short}


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(groups, folder, costs=None):
    """Parameters of the named groups, in order; costs, when given, gets the CPU seconds of each group."""
    known = {**GROUPS, **SHORT_GROUPS}
    unknown = [group for group in groups if group not in known]
    if unknown:
        raise CharacteriseError(f"no characterisation group {', '.join(unknown)}")
    found = {}
    for group in groups:
        start = _cpu_seconds()
        found.update(known[group](folder))
        if costs is not None:
            costs[group] = _cpu_seconds() - start
    return found
