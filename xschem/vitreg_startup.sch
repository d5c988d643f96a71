v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
vitreg_startup.sch  start-up of the Vth/R loop and tail generator
--------------------------------------------------------} -900 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -860 -900 0 0 {name=p1 lab=vin}
C {iopin.sym} -860 -870 0 0 {name=p2 lab=gnd}
C {opin.sym} -860 -840 0 0 {name=p3 lab=kick}
C {ipin.sym} -860 -810 0 0 {name=p4 lab=sense}
C {opin.sym} -860 -780 0 0 {name=p5 lab=kick_tail}
C {ipin.sym} -860 -750 0 0 {name=p6 lab=sense_tail}
T {Pull-up} -400 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=MU1
W=0.42
L=10
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -730 0 1 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} -380 -670 0 1 {name=l8 sig_type=std_logic lab=pull[0]}
C {lab_pin.sym} -420 -700 0 0 {name=l9 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -380 -700 0 1 {name=l10 sig_type=std_logic lab=vin}
T {4 x 0.42/10 in series: below 1 uA with start held low at 1.98 V, 100 C} -330 -725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -580 0 0 {name=MU2
W=0.42
L=10
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -610 0 1 {name=l11 sig_type=std_logic lab=pull[0]}
C {lab_pin.sym} -380 -550 0 1 {name=l12 sig_type=std_logic lab=pull[1]}
C {lab_pin.sym} -420 -580 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -380 -580 0 1 {name=l14 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} -400 -460 0 0 {name=MU3
W=0.42
L=10
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -490 0 1 {name=l15 sig_type=std_logic lab=pull[1]}
C {lab_pin.sym} -380 -430 0 1 {name=l16 sig_type=std_logic lab=pull[2]}
C {lab_pin.sym} -420 -460 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -380 -460 0 1 {name=l18 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} -400 -340 0 0 {name=MU4
W=0.42
L=10
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -380 -370 0 1 {name=l19 sig_type=std_logic lab=pull[2]}
C {lab_pin.sym} -380 -310 0 1 {name=l20 sig_type=std_logic lab=start}
C {lab_pin.sym} -420 -340 0 0 {name=l21 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -380 -340 0 1 {name=l22 sig_type=std_logic lab=vin}
T {Running detector} 0 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -700 0 0 {name=MS1
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l23 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 -670 0 1 {name=l24 sig_type=std_logic lab=detect}
C {lab_pin.sym} -20 -700 0 0 {name=l25 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 -700 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {4/1 lvt: sinks well over the pull-up once the Vth/R resistor conducts} 70 -725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -580 0 0 {name=MS2
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -610 0 1 {name=l27 sig_type=std_logic lab=detect}
C {lab_pin.sym} 20 -550 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -20 -580 0 0 {name=l29 sig_type=std_logic lab=sense_tail}
C {lab_pin.sym} 20 -580 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {4/1 lvt: in series, so start falls only when both loops run. lvt because the tail core diode sits near 0.6 V at ss, 0 C} 70 -605 0 0 0.18 0.18 {}
T {Kick devices} 400 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MK1
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -730 0 1 {name=l31 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 -670 0 1 {name=l32 sig_type=std_logic lab=kick}
C {lab_pin.sym} 380 -700 0 0 {name=l33 sig_type=std_logic lab=start}
C {lab_pin.sym} 420 -700 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {1/0.5 follower: lifts the loop's compare node until the loop runs} 470 -725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -580 0 0 {name=MK2
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -610 0 1 {name=l35 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} 420 -550 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 -580 0 0 {name=l37 sig_type=std_logic lab=start}
C {lab_pin.sym} 420 -580 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {1/0.5: pulls the tail generator's PMOS gate down} 470 -605 0 0 0.18 0.18 {}
