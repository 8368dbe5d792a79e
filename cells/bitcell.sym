v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wpd=@wpd lpd=@lpd wax=@wax lax=@lax wpu=@wpu lpu=@lpu"
template="name=x1 wpd=1.0 lpd=0.15 wax=0.5 lax=0.2 wpu=0.42 lpu=0.18"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=bl dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=blb dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=wl dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=q dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=qb dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 0 -60 0 -40 {}
L 4 -60 20 -40 20 {}
L 4 40 20 60 20 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
T {@symname} -25 -6 0 0 0.25 0.25 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
