v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=s dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=sb dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=dout dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 60 20 80 {}
T {@symname} -35 -6 0 0 0.25 0.25 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
