v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vitreg_pass: pass device and output capacitor} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -560 -420 0 0 {name=p37 lab=vin}
C {iopin.sym} -560 -390 0 0 {name=p38 lab=gnd}
C {ipin.sym} -560 -360 0 0 {name=p39 lab=gate}
C {opin.sym} -560 -330 0 0 {name=p40 lab=vout}
C {opin.sym} -560 -300 0 0 {name=p41 lab=sense}
C {ipin.sym} -560 -270 0 0 {name=p42 lab=ntail}
C {ipin.sym} -560 -240 0 0 {name=p43 lab=cal}
C {ipin.sym} -560 -210 0 0 {name=p44 lab=done}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MP
W=90
L=0.3
nf=12
mult=40
ad=13.05
as=15.225
pd=93.48
ps=109.06
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l41 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -220 0 1 {name=l42 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 -250 0 0 {name=l43 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -250 0 1 {name=l44 sig_type=std_logic lab=vin}
T {40 x 90/0.3: 3600 um, 5 mA at ss_cold with 121 mV left for the inp side. L = 0.3 for output resistance (PSRR at 1 MHz), the width for headroom} 60 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MR
W=36
L=0.3
nf=4
mult=1
ad=5.22
as=7.83
pd=37.16
ps=55.74
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -480 0 1 {name=lMRs sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -420 0 1 {name=lMRd sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -450 0 0 {name=lMRg sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -450 0 1 {name=lMRb sig_type=std_logic lab=vin}
T {36/0.3: 1/100 of the pass device at its length, placed at its centre. The drain goes to the amplifier, never to the gate node} 60 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=30 L=30 MF=500 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l45 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 30 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {500 units of 30x30 um, 1.82 pF each, one MC under each: 0.53 mm2 of array (vitreg_capunit)} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MC
W=20
L=20
nf=1
mult=500
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 190 0 1 {name=l91 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -20 160 0 0 {name=l92 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 160 0 1 {name=l93 sig_type=std_logic lab=gnd}
T {500 x 20/20, 3.06 pF each at 1.1 V (tt): 2.44 nF with C0, for the phase margin at 0.1 mA} 60 175 0 0 0.2 0.2 {}
C {capa.sym} 320 -120 0 0 {name=C1
m=1
value=20f
footprint=1206
device="wire load"}
C {lab_pin.sym} 320 -150 0 0 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 -90 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {wire load} 340 -130 0 0 0.2 0.2 {}
C {capa.sym} 440 -120 0 0 {name=C2
m=1
value=50f
footprint=1206
device="wire load"}
C {lab_pin.sym} 440 -150 0 0 {name=l49 sig_type=std_logic lab=vout}
C {lab_pin.sym} 440 -90 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {wire load} 460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RB[10:0]
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l51 sig_type=std_logic lab=vout,bleed[9:0]}
C {lab_pin.sym} 600 30 0 1 {name=l52 sig_type=std_logic lab=bleed[9:0],gnd}
C {lab_pin.sym} 580 0 0 0 {name=l53 sig_type=std_logic lab=gnd}
T {11 x 0.35/100 in series, 1.1 MOhm: 1 uA at no load, 500 times the pass device's 1.8 nA off-state leakage at ff_hot} 670 -25 0 0 0.2 0.2 {}
T {Output discharge during the trim search} 1000 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MD
W=2
L=1
nf=1
mult=16
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -280 0 1 {name=l60 sig_type=std_logic lab=dsink}
C {lab_pin.sym} 1020 -220 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 -250 0 0 {name=l62 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1020 -250 0 1 {name=l63 sig_type=std_logic lab=gnd}
T {16 x 2/1 tail units: 160 / 128 / 226 uA (tt, ss_cold, ff_hot). The trials lift the output up to 19 steps above its final level, which the pass device cannot pull down. This takes it down at 52 mV/us or more, so each trial lands within its two cycles} 1060 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=ME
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
C {lab_pin.sym} 1020 -130 0 1 {name=l64 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1020 -70 0 1 {name=l65 sig_type=std_logic lab=dsink}
C {lab_pin.sym} 980 -100 0 0 {name=l66 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1020 -100 0 1 {name=l67 sig_type=std_logic lab=gnd}
T {10/0.15: on while cal is high, about 20 mV at 226 uA. Opens with the half-step insertion, which lifts the output anyway, so the release adds no step. On the output side, so that MD holds dsink at ground while it is off: a floating node there spoiled the no-load loop's AC solution} 1060 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MES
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -280 0 1 {name=l68 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1620 -220 0 1 {name=l69 sig_type=std_logic lab=dlast}
C {lab_pin.sym} 1580 -250 0 0 {name=l70 sig_type=std_logic lab=done}
C {lab_pin.sym} 1620 -250 0 1 {name=l71 sig_type=std_logic lab=vin}
T {4/0.15: on while done is low, with 1.1 V of VSG from the output} 1660 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MDL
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
C {lab_pin.sym} 1620 -130 0 1 {name=l72 sig_type=std_logic lab=dlast}
C {lab_pin.sym} 1620 -70 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 -100 0 0 {name=l74 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1620 -100 0 1 {name=l75 sig_type=std_logic lab=gnd}
T {4 x 2/1 tail units, 40 uA at tt (30 to 56 uA): the last bit clears with cal's fall, so the output still drops half a step in the cycle before done. Small, so its release at done lifts the output by at most about 4 mV} 1660 -145 0 0 0.2 0.2 {}
C {capa.sym} 1100 40 0 0 {name=C3
m=1
value=5f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1100 10 0 0 {name=l76 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1100 70 0 0 {name=l77 sig_type=std_logic lab=gnd}
T {wire load} 1120 30 0 0 0.2 0.2 {}
C {capa.sym} 1220 40 0 0 {name=C4
m=1
value=2f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1220 10 0 0 {name=l78 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1220 70 0 0 {name=l79 sig_type=std_logic lab=gnd}
T {wire load} 1240 30 0 0 0.2 0.2 {}
C {capa.sym} 1340 40 0 0 {name=C5
m=1
value=2f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1340 10 0 0 {name=l80 sig_type=std_logic lab=done}
C {lab_pin.sym} 1340 70 0 0 {name=l81 sig_type=std_logic lab=gnd}
T {wire load} 1360 30 0 0 0.2 0.2 {}
C {capa.sym} 1460 40 0 0 {name=C6
m=1
value=2f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1460 10 0 0 {name=l82 sig_type=std_logic lab=dsink}
C {lab_pin.sym} 1460 70 0 0 {name=l83 sig_type=std_logic lab=gnd}
T {wire load} 1480 30 0 0 0.2 0.2 {}
C {capa.sym} 1580 40 0 0 {name=C7
m=1
value=2f
footprint=1206
device="wire load"}
C {lab_pin.sym} 1580 10 0 0 {name=l84 sig_type=std_logic lab=dlast}
C {lab_pin.sym} 1580 70 0 0 {name=l85 sig_type=std_logic lab=gnd}
T {wire load} 1600 30 0 0 0.2 0.2 {}
