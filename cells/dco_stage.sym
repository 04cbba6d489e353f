v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@vring @@c5 @@c4 @@c3 @@c2 @@c1 @@c0 @@in @@out dco_stage"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -80 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vss dir=inout}
B 5 -42.5 -52.5 -37.5 -47.5 {name=vring dir=in}
B 5 -42.5 -42.5 -37.5 -37.5 {name=c5 dir=in}
B 5 -42.5 -32.5 -37.5 -27.5 {name=c4 dir=in}
B 5 -42.5 -22.5 -37.5 -17.5 {name=c3 dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=c2 dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=c1 dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=c0 dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
T {@name dco_stage} -35 -95 0 0 0.2 0.2 {}
T {netlisted as an instance, never descended into} -35 85 0 0 0.15 0.15 {}
