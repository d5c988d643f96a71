v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vitreg_comp: continuous-time calibration comparator} 60 -1180 0 0 0.5 0.5 {}
T {out is high when inp > inn. en low turns off both current paths and holds o1 and o2 at vin, so out is low.} 60 -1120 0 0 0.3 0.3 {}
T {Wire loads (C1 to C5) are estimates until the block is drawn.} 60 -1090 0 0 0.3 0.3 {}
C {devices/iopin.sym} 80 -1000 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 80 -970 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} 80 -940 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} 80 -910 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 80 -880 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} 80 -850 0 0 {name=p6 lab=en}
C {devices/opin.sym} 80 -820 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=M1
L=2
W=16
nf=1
ad=4.64 as=4.64
pd=32.58 ps=32.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {W/L 16/2: input pair, lvt keeps the tail above 0.45 V at 1.10 V in, 32 um2 for offset} 360 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -400 0 0 {name=M2
L=2
W=16
nf=1
ad=4.64 as=4.64
pd=32.58 ps=32.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l5 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {W/L 16/2: matched to M1, separate instance} 660 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=M3
L=3
W=12
nf=1
ad=3.48 as=3.48
pd=24.58 ps=24.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l9 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l11 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l12 sig_type=std_logic lab=vin}
T {W/L 12/3: diode load on the inp side, lvt for headroom at 1.62 V, low gm for offset} 360 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -700 0 0 {name=M4
L=3
W=12
nf=1
ad=3.48 as=3.48
pd=24.58 ps=24.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l13 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l14 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l15 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l16 sig_type=std_logic lab=vin}
T {W/L 12/3: mirror load, matched to M3} 660 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -150 0 0 {name=M5
L=1
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -180 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 570 -120 0 1 {name=l18 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 530 -150 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 570 -150 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {2 x nbias unit W/L 2/1: 20 uA tail at tt} 510 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=M6
L=0.5
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 70 0 1 {name=l21 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 570 130 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 530 100 0 0 {name=l23 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 570 100 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {W/L 2/0.5: tail switch, 16 mV drop, L above minimum for low leakage} 510 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=M7
L=0.5
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l25 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l26 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l27 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l28 sig_type=std_logic lab=vin}
T {W/L 1/0.5: gain stage, about 10 uA at the VSG of M3, small gate load on o1} 960 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=M8
L=1
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l29 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l30 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l31 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {nbias unit W/L 2/1: 10 uA gain-stage load} 960 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M9
L=0.5
W=2
nf=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l33 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l35 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {W/L 2/0.5: gain-stage switch} 960 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -950 0 0 {name=M10
L=0.5
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -980 0 1 {name=l37 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 870 -920 0 1 {name=l38 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 830 -950 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 870 -950 0 1 {name=l40 sig_type=std_logic lab=vin}
T {W/L 0.5/0.5: holds o1 at vin when disabled, so M7 is off} 810 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -950 0 0 {name=M11
L=0.5
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -980 0 1 {name=l41 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1220 -920 0 1 {name=l42 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1180 -950 0 0 {name=l43 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 -950 0 1 {name=l44 sig_type=std_logic lab=vin}
T {W/L 0.5/0.5: holds o2 at vin when disabled, so out is low} 1160 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M12
L=0.5
W=1
nf=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l45 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l46 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l47 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l48 sig_type=std_logic lab=vin}
T {W/L 1/0.5: output inverter, L=0.5 cuts its leakage at 100 C to below 1 nA} 1360 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M13
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l51 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {W/L 0.5/0.15: output inverter} 1360 -355 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 -550 0 0 {name=C1
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 250 -580 0 1 {name=l53 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 250 -520 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {wire load d1} 270 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 850 -550 0 0 {name=C2
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 850 -580 0 1 {name=l55 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 850 -520 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {wire load o1} 870 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 -250 0 0 {name=C3
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 250 -280 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 250 -220 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {wire load tail} 270 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -550 0 0 {name=C4
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1200 -580 0 1 {name=l59 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1200 -520 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {wire load o2} 1220 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -550 0 0 {name=C5
m=1
value=3f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1600 -580 0 1 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1600 -520 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {wire load out} 1620 -560 0 0 0.2 0.2 {}
