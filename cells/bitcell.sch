v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* bitcell.sch -- 6T SRAM bitcell, read-stable sizing
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Access devices, W=0.42 L=0.15: minimum size for the smallest cell and the
weakest bitline pull on q and qb during a read} 0 -730 0 0 0.3 0.3 {}
T {Drivers, W=1.05 L=0.15: 2.5 times the access W/L (cell ratio) holds the read
bump on q and qb well below the trip point of the other inverter
(lecture "Static Random Access Memories (SRAM)", slides "CMOS SRAM cell design-2" and "-3")} 0 -60 0 0 0.3 0.3 {}
T {Pull-ups, W=0.42 L=0.15: minimum size, weaker than the access devices,
so a bitline driven low can overwrite the cell} 0 -660 0 0 0.3 0.3 {}
N 320 -290 320 -240 {lab=q}
N 320 -240 320 -190 {lab=q}
N 320 -240 380 -240 {lab=q}
N 280 -320 280 -240 {lab=qb}
N 280 -240 280 -160 {lab=qb}
N 220 -240 280 -240 {lab=qb}
N 320 -370 320 -350 {lab=vdd}
N 320 -320 360 -320 {lab=vdd}
N 320 -130 320 -110 {lab=vss}
N 320 -160 360 -160 {lab=vss}
N 580 -290 580 -240 {lab=qb}
N 580 -240 580 -190 {lab=qb}
N 520 -240 580 -240 {lab=qb}
N 620 -320 620 -240 {lab=q}
N 620 -240 620 -160 {lab=q}
N 620 -240 680 -240 {lab=q}
N 580 -370 580 -350 {lab=vdd}
N 540 -320 580 -320 {lab=vdd}
N 580 -130 580 -110 {lab=vss}
N 540 -160 580 -160 {lab=vss}
N 120 -510 120 -490 {lab=bl}
N 120 -430 120 -410 {lab=q}
N 40 -460 80 -460 {lab=wl}
N 120 -460 160 -460 {lab=vss}
N 780 -510 780 -490 {lab=blb}
N 780 -430 780 -410 {lab=qb}
N 820 -460 860 -460 {lab=wl}
N 740 -460 780 -460 {lab=vss}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 -540 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -200 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=Mpullup_q
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=Mdriver_q
W=1.05
L=0.15
nf=1
mult=1
ad=0.3045
as=0.3045
pd=2.68
ps=2.68
nrd=0.2762
nrs=0.2762
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 1 {name=Mpullup_qb
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 1 {name=Mdriver_qb
W=1.05
L=0.15
nf=1
mult=1
ad=0.3045
as=0.3045
pd=2.68
ps=2.68
nrd=0.2762
nrs=0.2762
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -460 0 0 {name=Maccess_q
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -460 0 1 {name=Maccess_qb
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l1 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l2 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -320 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l7 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l8 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -110 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -510 0 0 {name=l13 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 120 -410 0 0 {name=l14 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 40 -460 0 0 {name=l15 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 160 -460 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -510 0 0 {name=l17 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 780 -410 0 0 {name=l18 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 860 -460 0 1 {name=l19 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 740 -460 0 0 {name=l20 sig_type=std_logic lab=vss}
