v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp lnmos=@lnmos lpmos=@lpmos"
template="name=x1 wn=0.42 wp=0.84 lnmos=0.15 lpmos=0.18"
}
V {}
S {}
E {}
L 4 -20 -20 20 0 {}
L 4 20 0 -20 20 {}
L 4 -20 20 -20 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
L 4 -60 0 -20 0 {}
L 4 30 0 60 0 {}
A 4 25 0 5 0 360 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
T {@name} 25 -25 0 0 0.2 0.2 {}
