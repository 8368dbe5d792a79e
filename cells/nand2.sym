v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp lnmos=@lnmos lpmos=@lpmos"
template="name=x1 wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18"
}
V {}
S {}
E {}
L 4 -30 -30 0 -30 {}
L 4 -30 30 0 30 {}
L 4 -30 -30 -30 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 0 360 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=a dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=b dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 -60 -10 -30 -10 {}
L 4 -60 10 -30 10 {}
L 4 40 0 70 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
T {@name} 30 -40 0 0 0.2 0.2 {}
