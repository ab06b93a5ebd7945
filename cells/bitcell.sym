v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* bitcell.sym -- 6T SRAM bitcell symbol
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bl dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=blb dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=wl dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {bl} -55 -45 0 0 0.2 0.2 {}
T {blb} 55 -45 0 1 0.2 0.2 {}
T {wl} -55 -5 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
