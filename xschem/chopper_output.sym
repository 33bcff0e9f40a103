v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
L 4 0 -80 0 -60 {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 40 40 {}
L 4 -40 40 40 -40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ap dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=an dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=bp dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=bn dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=chop dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=chopb dir=in}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} -55 -95 0 0 0.2 0.2 {}
T {ap} -55 -45 0 0 0.15 0.15 {}
T {an} -55 35 0 0 0.15 0.15 {}
T {bp} 55 -45 0 1 0.15 0.15 {}
T {bn} 55 35 0 1 0.15 0.15 {}
