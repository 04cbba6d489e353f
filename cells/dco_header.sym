v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@en @@vring dco_header"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=vdd dir=inout}
B 5 -42.5 -22.5 -37.5 -17.5 {name=vss dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=en dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=vring dir=out}
T {@name dco_header} -35 -55 0 0 0.2 0.2 {}
T {netlisted as an instance, never descended into} -35 45 0 0 0.15 0.15 {}
