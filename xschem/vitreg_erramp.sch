v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vitreg_erramp: error amplifier, 4:3:1 load, integrating offset trim} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -560 -420 0 0 {name=p1 lab=vin}
C {iopin.sym} -560 -390 0 0 {name=p2 lab=gnd}
C {ipin.sym} -560 -360 0 0 {name=p3 lab=ntail}
C {ipin.sym} -560 -240 0 0 {name=p7 lab=done}
C {ipin.sym} -560 -210 0 0 {name=p8 lab=vref}
C {ipin.sym} -560 -330 0 0 {name=p4 lab=inp}
C {ipin.sym} -560 -300 0 0 {name=p5 lab=inn}
C {opin.sym} -560 -270 0 0 {name=p6 lab=gate}
C {ipin.sym} -560 -180 0 0 {name=p9 lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M3
W=90
L=0.3
nf=12
mult=4
ad=13.05
as=15.225
pd=93.48
ps=109.06
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -220 0 1 {name=l8 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 -250 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -250 0 1 {name=l10 sig_type=std_logic lab=vin}
T {4 x 90/0.3: diode on the inn side, pass unit and length} 60 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -250 0 0 {name=M4
W=90
L=0.3
nf=12
mult=3
ad=13.05
as=15.225
pd=93.48
ps=109.06
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -280 0 1 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 340 -220 0 1 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} 300 -250 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 340 -250 0 1 {name=l14 sig_type=std_logic lab=vin}
T {3 x 90/0.3: 3/4 of the inn-side current onto gate} 380 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -250 0 0 {name=M5
W=90
L=0.3
nf=12
mult=1
ad=13.05
as=15.225
pd=93.48
ps=109.06
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -280 0 1 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 660 -220 0 1 {name=l16 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -250 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 660 -250 0 1 {name=l18 sig_type=std_logic lab=vin}
T {1 x 90/0.3: diode, one pass unit, N = 40} 700 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
W=200
L=1
nf=20
mult=1
ad=29
as=31.9
pd=205.8
ps=226.4
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {200/1: weak inversion at 34 uA (5 mA, ss_cold) for gm. Narrower than 400 so its VGS lowers the tail and M1 and M6 keep 121 mV of VDS} 60 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M1
W=100
L=1
nf=10
mult=1
ad=14.5
as=17.4
pd=102.9
ps=123.5
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 1 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 340 30 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 0 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {100/1: inp side, same current density as M2 when vout equals inp} 380 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M6
W=800
L=1
nf=80
mult=1
ad=116
as=118.9
pd=823.2
ps=843.8
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 1 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 660 30 0 1 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l29 sig_type=std_logic lab=integ}
C {lab_pin.sym} 660 0 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {800/1: gate on the integrator, carries the load-dependent imbalance (up to 160 uA at 5 mA). Wide so it stays saturated at 0.12 V VDS (5 mA, ss_cold), which keeps PSRR} 700 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 230 0 0 {name=M0
W=2
L=1
nf=1
mult=18
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 260 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 140 230 0 0 {name=l33 sig_type=std_logic lab=tailbias}
C {lab_pin.sym} 180 230 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {18 x 2/1 units on the filtered bias: 171 uA at tt, 138 uA at ss_cold. Fewer than a fixed tail needs, because MT1 adds the current that the gate side sinks at high load. Each unit costs 9.5 uA of quiescent current} 220 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 230 0 0 {name=MI0
W=2
L=1
nf=1
mult=4
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 200 0 1 {name=l35 sig_type=std_logic lab=otail}
C {lab_pin.sym} 1520 260 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 230 0 0 {name=l37 sig_type=std_logic lab=tailbias}
C {lab_pin.sym} 1520 230 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {4 x 2/1 units on the filtered bias: 40 uA, sets the integrator noise} 1560 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MI1
W=240
L=2
nf=24
mult=1
ad=34.8
as=37.7
pd=247
ps=267.5
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l39 sig_type=std_logic lab=diode}
C {lab_pin.sym} 1420 30 0 1 {name=l40 sig_type=std_logic lab=otail}
C {lab_pin.sym} 1380 0 0 0 {name=l41 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 0 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {240/2: weak inversion for gm, area for 1/f noise at 100 kHz} 1460 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MI2
W=240
L=2
nf=24
mult=1
ad=34.8
as=37.7
pd=247
ps=267.5
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 1 {name=l43 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1720 30 0 1 {name=l44 sig_type=std_logic lab=otail}
C {lab_pin.sym} 1680 0 0 0 {name=l45 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1720 0 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {240/2: matched to MI1} 1760 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -250 0 0 {name=MI3
W=60
L=12
nf=1
mult=1
ad=17.4
as=17.4
pd=120.58
ps=120.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -280 0 1 {name=l47 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1420 -220 0 1 {name=l48 sig_type=std_logic lab=diode}
C {lab_pin.sym} 1380 -250 0 0 {name=l49 sig_type=std_logic lab=diode}
C {lab_pin.sym} 1420 -250 0 1 {name=l50 sig_type=std_logic lab=vin}
T {60/12 lvt: W/L of 5 keeps the low VSG that leaves MI1 saturated at 1.62 V, 0 C. The area sets the offset that the output keeps after done} 1460 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -250 0 0 {name=MI4
W=60
L=12
nf=1
mult=1
ad=17.4
as=17.4
pd=120.58
ps=120.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 -280 0 1 {name=l51 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1720 -220 0 1 {name=l52 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1680 -250 0 0 {name=l53 sig_type=std_logic lab=diode}
C {lab_pin.sym} 1720 -250 0 1 {name=l54 sig_type=std_logic lab=vin}
T {60/12 lvt: mirror onto the integrating node} 1760 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MC0
W=20
L=20
nf=1
mult=150
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 470 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 530 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 500 0 0 {name=l57 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1520 500 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {150 x 20/20 gate: about 450 pF. Integrator zero near 80 kHz, a decade under crossover. Smaller raises the noise at 100 kHz, larger slows the 1 % settling} 1560 455 0 0 0.2 0.2 {}
C {capa.sym} 960 -120 0 0 {name=C1
m=1
value=5f
footprint=1206
device="wire load"}
C {lab_pin.sym} 960 -150 0 0 {name=l59 sig_type=std_logic lab=gate}
C {lab_pin.sym} 960 -90 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {wire load} 980 -130 0 0 0.2 0.2 {}
C {capa.sym} 1080 -120 0 0 {name=C2
m=1
value=3f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1080 -150 0 0 {name=l61 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1080 -90 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {wire load} 1100 -130 0 0 0.2 0.2 {}
C {capa.sym} 1200 -120 0 0 {name=C3
m=1
value=3f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1200 -150 0 0 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 -90 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {wire load} 1220 -130 0 0 0.2 0.2 {}
C {capa.sym} 1320 -120 0 0 {name=C4
m=1
value=5f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1320 -150 0 0 {name=l65 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1320 -90 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {wire load} 1340 -130 0 0 0.2 0.2 {}
C {capa.sym} 1440 -120 0 0 {name=C5
m=1
value=2f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1440 -150 0 0 {name=l67 sig_type=std_logic lab=otail}
C {lab_pin.sym} 1440 -90 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {wire load} 1460 -130 0 0 0.2 0.2 {}
C {capa.sym} 1560 -120 0 0 {name=C6
m=1
value=2f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1560 -150 0 0 {name=l69 sig_type=std_logic lab=diode}
C {lab_pin.sym} 1560 -90 0 0 {name=l70 sig_type=std_logic lab=gnd}
T {wire load} 1580 -130 0 0 0.2 0.2 {}
T {Fast integrator, on until done rises} 2000 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MF1
W=480
L=2
nf=48
mult=1
ad=69.6
as=72.5
pd=493.92
ps=514.5
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=lMF1d sig_type=std_logic lab=fdiode}
C {lab_pin.sym} 2120 30 0 1 {name=lMF1s sig_type=std_logic lab=ftail}
C {lab_pin.sym} 2080 0 0 0 {name=lMF1g sig_type=std_logic lab=fref}
C {lab_pin.sym} 2120 0 0 1 {name=lMF1b sig_type=std_logic lab=gnd}
T {480/2, L as MI1 so that both amplifiers keep the same systematic offset. Gate on vref through MG1 and MG2} 2160 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MF2
W=480
L=2
nf=48
mult=1
ad=69.6
as=72.5
pd=493.92
ps=514.5
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=lMF2d sig_type=std_logic lab=fout}
C {lab_pin.sym} 2420 30 0 1 {name=lMF2s sig_type=std_logic lab=ftail}
C {lab_pin.sym} 2380 0 0 0 {name=lMF2g sig_type=std_logic lab=inn}
C {lab_pin.sym} 2420 0 0 1 {name=lMF2b sig_type=std_logic lab=gnd}
T {480/2: matched to MF1} 2460 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -250 0 0 {name=MF3
W=20
L=4
nf=1
mult=24
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 -280 0 1 {name=lMF3d sig_type=std_logic lab=vin}
C {lab_pin.sym} 2120 -220 0 1 {name=lMF3s sig_type=std_logic lab=fdiode}
C {lab_pin.sym} 2080 -250 0 0 {name=lMF3g sig_type=std_logic lab=fdiode}
C {lab_pin.sym} 2120 -250 0 1 {name=lMF3b sig_type=std_logic lab=vin}
T {24 x 20/4 lvt: the density of MI3} 2160 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -250 0 0 {name=MF4
W=20
L=4
nf=1
mult=24
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 -280 0 1 {name=lMF4d sig_type=std_logic lab=vin}
C {lab_pin.sym} 2420 -220 0 1 {name=lMF4s sig_type=std_logic lab=fout}
C {lab_pin.sym} 2380 -250 0 0 {name=lMF4g sig_type=std_logic lab=fdiode}
C {lab_pin.sym} 2420 -250 0 1 {name=lMF4b sig_type=std_logic lab=vin}
T {24 x 20/4 lvt: mirror onto fout} 2460 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 230 0 0 {name=MF5
W=10
L=0.15
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2270 200 0 1 {name=lMF5d sig_type=std_logic lab=ftail}
C {lab_pin.sym} 2270 260 0 1 {name=lMF5s sig_type=std_logic lab=fsink}
C {lab_pin.sym} 2230 230 0 0 {name=lMF5g sig_type=std_logic lab=fast}
C {lab_pin.sym} 2270 230 0 1 {name=lMF5b sig_type=std_logic lab=gnd}
T {10/0.15: tail switch, off once done rises} 2310 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 460 0 0 {name=MF0
W=2
L=1
nf=1
mult=96
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2270 430 0 1 {name=lMF0d sig_type=std_logic lab=fsink}
C {lab_pin.sym} 2270 490 0 1 {name=lMF0s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2230 460 0 0 {name=lMF0g sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2270 460 0 1 {name=lMF0b sig_type=std_logic lab=gnd}
T {96 x 2/1 ntail units: 960 uA while done is low, so the output has followed the half-step when the filter opens} 2310 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -130 0 0 {name=MS1
W=4
L=0.15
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
C {lab_pin.sym} 2720 -160 0 1 {name=lMS1d sig_type=std_logic lab=integ}
C {lab_pin.sym} 2720 -100 0 1 {name=lMS1s sig_type=std_logic lab=fout}
C {lab_pin.sym} 2680 -130 0 0 {name=lMS1g sig_type=std_logic lab=fast}
C {lab_pin.sym} 2720 -130 0 1 {name=lMS1b sig_type=std_logic lab=gnd}
T {4/0.15 lvt with MS2: opens before the fast tail collapses. Standard devices at 1/0.15 left 40 kOhm at ss_cold, about the amplifier's own output resistance} 2760 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -330 0 0 {name=MS2
W=8
L=0.35
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 -360 0 1 {name=lMS2d sig_type=std_logic lab=fout}
C {lab_pin.sym} 2720 -300 0 1 {name=lMS2s sig_type=std_logic lab=integ}
C {lab_pin.sym} 2680 -330 0 0 {name=lMS2g sig_type=std_logic lab=done}
C {lab_pin.sym} 2720 -330 0 1 {name=lMS2b sig_type=std_logic lab=vin}
T {8/0.35 lvt: pfet half, 1.5 kOhm at ss_cold} 2760 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 230 0 0 {name=MB2
W=1
L=0.15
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
C {lab_pin.sym} 2720 200 0 1 {name=lMB2d sig_type=std_logic lab=fast}
C {lab_pin.sym} 2720 260 0 1 {name=lMB2s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2680 230 0 0 {name=lMB2g sig_type=std_logic lab=done}
C {lab_pin.sym} 2720 230 0 1 {name=lMB2b sig_type=std_logic lab=gnd}
T {1/0.15: inverter on done} 2760 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 60 0 0 {name=MB3
W=2
L=0.15
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 30 0 1 {name=lMB3d sig_type=std_logic lab=vin}
C {lab_pin.sym} 2720 90 0 1 {name=lMB3s sig_type=std_logic lab=fast}
C {lab_pin.sym} 2680 60 0 0 {name=lMB3g sig_type=std_logic lab=done}
C {lab_pin.sym} 2720 60 0 1 {name=lMB3b sig_type=std_logic lab=vin}
T {2/0.15: inverter on done, pfet half} 2760 15 0 0 0.2 0.2 {}
C {capa.sym} 2000 700 0 0 {name=C7
m=1
value=3f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2000 670 0 0 {name=lw7a sig_type=std_logic lab=fout}
C {lab_pin.sym} 2000 730 0 0 {name=lw7b sig_type=std_logic lab=gnd}
T {wire load} 2020 690 0 0 0.2 0.2 {}
C {capa.sym} 2120 700 0 0 {name=C8
m=1
value=3f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2120 670 0 0 {name=lw8a sig_type=std_logic lab=ftail}
C {lab_pin.sym} 2120 730 0 0 {name=lw8b sig_type=std_logic lab=gnd}
T {wire load} 2140 690 0 0 0.2 0.2 {}
C {capa.sym} 2240 700 0 0 {name=C9
m=1
value=3f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2240 670 0 0 {name=lw9a sig_type=std_logic lab=fdiode}
C {lab_pin.sym} 2240 730 0 0 {name=lw9b sig_type=std_logic lab=gnd}
T {wire load} 2260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -130 0 0 {name=MG1
W=2
L=0.15
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3120 -160 0 1 {name=lMG1d sig_type=std_logic lab=vref}
C {lab_pin.sym} 3120 -100 0 1 {name=lMG1s sig_type=std_logic lab=fref}
C {lab_pin.sym} 3080 -130 0 0 {name=lMG1g sig_type=std_logic lab=fast}
C {lab_pin.sym} 3120 -130 0 1 {name=lMG1b sig_type=std_logic lab=gnd}
T {2/0.15 lvt with MG2: MF1's gate leaves vref before the fast tail collapses, so the rise of ftail lands on fref and not on vref and the filter} 3160 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -330 0 0 {name=MG2
W=2
L=0.35
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3120 -360 0 1 {name=lMG2d sig_type=std_logic lab=fref}
C {lab_pin.sym} 3120 -300 0 1 {name=lMG2s sig_type=std_logic lab=vref}
C {lab_pin.sym} 3080 -330 0 0 {name=lMG2g sig_type=std_logic lab=done}
C {lab_pin.sym} 3120 -330 0 1 {name=lMG2b sig_type=std_logic lab=vin}
T {2/0.35 lvt: pfet half, 5 kOhm into MF1's gate at ss_cold} 3160 -375 0 0 0.2 0.2 {}
C {capa.sym} 2360 700 0 0 {name=C10
m=1
value=3f
footprint=1206
device="wire load"}
C {lab_pin.sym} 2360 670 0 0 {name=lw10a sig_type=std_logic lab=fref}
C {lab_pin.sym} 2360 730 0 0 {name=lw10b sig_type=std_logic lab=gnd}
T {wire load} 2380 690 0 0 0.2 0.2 {}
T {Tail bias low-pass and load-proportional tail} 0 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 1200 0 0 {name=RT[3:0]
L=90
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 1170 0 1 {name=lRTa sig_type=std_logic lab=ntail,tailmid[2:0]}
C {lab_pin.sym} 160 1230 0 1 {name=lRTb sig_type=std_logic lab=tailmid[2:0],tailbias}
C {lab_pin.sym} 140 1200 0 0 {name=lRTs sig_type=std_logic lab=gnd}
T {4 x 0.35/90 in series, 400 kOhm: with CT a pole near 18 kHz, which keeps the tail generator's noise at 100 kHz and its ripple at 1 MHz off the tails} 220 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 1400 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 160 1370 0 0 {name=lCTa sig_type=std_logic lab=tailbias}
C {lab_pin.sym} 160 1430 0 0 {name=lCTb sig_type=std_logic lab=gnd}
T {12 x 30x30 um: 21.8 pF, bottom plate on gnd, the source of the tail units} 200 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MT2
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 1170 0 1 {name=lMT2d sig_type=std_logic lab=ntail}
C {lab_pin.sym} 420 1230 0 1 {name=lMT2s sig_type=std_logic lab=tailbias}
C {lab_pin.sym} 380 1200 0 0 {name=lMT2g sig_type=std_logic lab=fast}
C {lab_pin.sym} 420 1200 0 1 {name=lMT2b sig_type=std_logic lab=gnd}
T {1/0.15 lvt: shorts RT until done, so the tails are settled when the filter opens} 460 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MT0
W=10
L=1
nf=5
mult=1
ad=1.74
as=1.74
pd=13.74
ps=13.74
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1170 0 1 {name=lMT0d sig_type=std_logic lab=sense}
C {lab_pin.sym} 720 1230 0 1 {name=lMT0s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 680 1200 0 0 {name=lMT0g sig_type=std_logic lab=sense}
C {lab_pin.sym} 720 1200 0 1 {name=lMT0b sig_type=std_logic lab=gnd}
T {10/1 diode for the replica, 53 uA at 5 mA. The replica's drain sits on its VGS, not on the gate node} 760 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MT1
W=30
L=1
nf=15
mult=1
ad=4.64
as=4.64
pd=36.64
ps=36.64
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1170 0 1 {name=lMT1d sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 1230 0 1 {name=lMT1s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 1200 0 0 {name=lMT1g sig_type=std_logic lab=sense}
C {lab_pin.sym} 1020 1200 0 1 {name=lMT1b sig_type=std_logic lab=gnd}
T {30/1: three times the replica into the tail, 150 uA at 5 mA. A 1:2 ratio left PSRR at 30.2 dB at ss_cold} 1060 1155 0 0 0.2 0.2 {}
C {capa.sym} 1200 1400 0 0 {name=C11
m=1
value=3f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1200 1370 0 0 {name=lw11a sig_type=std_logic lab=tailbias}
C {lab_pin.sym} 1200 1430 0 0 {name=lw11b sig_type=std_logic lab=gnd}
T {wire load} 1220 1390 0 0 0.2 0.2 {}
C {capa.sym} 1320 1400 0 0 {name=C12
m=1
value=10f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1320 1370 0 0 {name=lw12a sig_type=std_logic lab=sense}
C {lab_pin.sym} 1320 1430 0 0 {name=lw12b sig_type=std_logic lab=gnd}
T {wire load} 1340 1390 0 0 0.2 0.2 {}
