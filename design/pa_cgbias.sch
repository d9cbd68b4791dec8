v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cgbias: common-gate bias VCG and well bias VBB of the hv cascode pair, with charging acceleration} -600 -700 0 0 0.4 0.4 {}
T {slow rppd dividers (BIAS_ON): VCG 0.995 VDD, VBB 0.45 VDD; fast dividers of the same ratios (FC and BIAS_ON) for the window; clamps to VSS when off} -600 -660 0 0 0.25 0.25 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -540 0 0 {name=p3 lab=VCG}
C {opin.sym} -600 -525 0 0 {name=p3b lab=VBB}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=BIAS_ON}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=FC}
T {Local logic (R7): BONB = not BIAS_ON; FCN = not (FC and BIAS_ON): a stray FC alone never turns MPF on (R6); FCE = not FCN} -600 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -350 0 0 {name=MPI1
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -380 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -580 -320 0 0 {name=l2 lab=BONB}
C {lab_pin.sym} -620 -350 0 0 {name=l3 lab=BIAS_ON}
C {lab_pin.sym} -580 -350 0 0 {name=l4 lab=VDD}
T {MPI1: BONB pull-up; drives MPS, MPB (1000 um hv gate) and the clamps} -540 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -250 0 0 {name=MNI1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 -280 0 0 {name=l5 lab=BONB}
C {lab_pin.sym} -580 -220 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -620 -250 0 0 {name=l7 lab=BIAS_ON}
C {lab_pin.sym} -580 -250 0 0 {name=l8 lab=VSS}
T {MNI1: half of MPI1 (mobility); about 20 nA of the off current at ff_hot} -540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MPN1
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -580 -70 0 0 {name=l10 lab=FCN}
C {lab_pin.sym} -620 -100 0 0 {name=l11 lab=FC}
C {lab_pin.sym} -580 -100 0 0 {name=l12 lab=VDD}
T {MPN1 24 um: FCN turns the tops off before FCE opens the VBB foot (8 um: VBB 2.1 % low for 1.5 ns)} -540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=MPN2
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -580 30 0 0 {name=l14 lab=FCN}
C {lab_pin.sym} -620 0 0 0 {name=l15 lab=BIAS_ON}
C {lab_pin.sym} -580 0 0 0 {name=l16 lab=VDD}
T {MPN2: tops off at once at power-down; as MPN1} -540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=MNN1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 70 0 0 {name=l17 lab=FCN}
C {lab_pin.sym} -580 130 0 0 {name=l18 lab=nn1}
C {lab_pin.sym} -620 100 0 0 {name=l19 lab=FC}
C {lab_pin.sym} -580 100 0 0 {name=l20 lab=VSS}
T {MNN1: FCN falls in 1.8 ns at ss_cold through the series pair} -540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MNN2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 170 0 0 {name=l21 lab=nn1}
C {lab_pin.sym} -580 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -620 200 0 0 {name=l23 lab=BIAS_ON}
C {lab_pin.sym} -580 200 0 0 {name=l24 lab=VSS}
T {MNN2: BIAS_ON side of the AND (R6); as MNN1} -540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 350 0 0 {name=MPI2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 320 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -580 380 0 0 {name=l26 lab=FCE}
C {lab_pin.sym} -620 350 0 0 {name=l27 lab=FCN}
C {lab_pin.sym} -580 350 0 0 {name=l28 lab=VDD}
T {MPI2: half of MNI2, so FCE trips low on the rising FCN} -540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 450 0 0 {name=MNI2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 420 0 0 {name=l29 lab=FCE}
C {lab_pin.sym} -580 480 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -620 450 0 0 {name=l31 lab=FCN}
C {lab_pin.sym} -580 450 0 0 {name=l32 lab=VSS}
T {MNI2 4 um: opens the VBB foot (MNBF 80 um) as the tops turn off} -540 410 0 0 0.2 0.2 {}
T {Slow path (R16): 0.995 VDD (R1); 598 ohm top, a quarter of the fast path; 8.7 uA at tt} 500 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -350 0 0 {name=MPS
l=0.45u
w=800u
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -380 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 520 -320 0 0 {name=l34 lab=ns1}
C {lab_pin.sym} 480 -350 0 0 {name=l35 lab=BONB}
C {lab_pin.sym} 520 -350 0 0 {name=l36 lab=VDD}
T {MPS 800 um hv: 28 ohm tt, 44 ss_cold (5 to 7 % of the top): ratio 0.9949 to 0.9951; passes the 1.7 mA start} 560 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -220 0 0 {name=RS1
w=4e-6
l=8.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -250 0 0 {name=l37 lab=ns1}
C {lab_pin.sym} 520 -190 0 0 {name=l38 lab=VCG}
T {RS1 570 ohm: tau 78 ns on 130 pF alone (2 % in 274 to 334 ns); 4 um wide for the 1.7 mA start} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -50 0 0 {name=RS2
w=1e-6
l=464e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -80 0 0 {name=l39 lab=VCG}
C {lab_pin.sym} 520 -20 0 0 {name=l40 lab=VSS}
T {RS2 119.5 k: 199 x the top with MPS (ratio 0.995); 1 um wide, folded} 560 -90 0 0 0.2 0.2 {}
T {Fast path (charging acceleration, R16): only while FC and BIAS_ON; same ratio, 118 ohm top with the divider: no overshoot} 1900 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -350 0 0 {name=MPF
l=0.45u
w=1200u
ng=120
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -380 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1920 -320 0 0 {name=l42 lab=nf1}
C {lab_pin.sym} 1880 -350 0 0 {name=l43 lab=FCN}
C {lab_pin.sym} 1920 -350 0 0 {name=l44 lab=VDD}
T {MPF 1200 um hv: 19 ohm tt, 29 ss_cold (an eighth of the top): VCG within 2 % in 45 to 75 ns; 11 nA off at ff_hot} 1960 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 -220 0 0 {name=RF1
w=16e-6
l=7.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 -250 0 0 {name=l45 lab=nf1}
C {lab_pin.sym} 1920 -190 0 0 {name=l46 lab=VCG}
T {RF1 128 ohm: the supply's peak 7.7 to 15.8 mA; 16 um wide for it} 1960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 -50 0 0 {name=RF2
w=1e-6
l=111.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1920 -80 0 0 {name=l47 lab=VCG}
C {lab_pin.sym} 1920 -20 0 0 {name=l48 lab=nf2}
T {RF2 28.7 k + MNF: 199 x the fast top (window-end error -0.13 to +0.01 %)} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 110 0 0 {name=MNF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 80 0 0 {name=l49 lab=nf2}
C {lab_pin.sym} 1920 140 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1880 110 0 0 {name=l51 lab=FCE}
C {lab_pin.sym} 1920 110 0 0 {name=l52 lab=VSS}
T {MNF: 420 ohm in a 29 k foot, a 0.007 % ratio shift} 1960 70 0 0 0.2 0.2 {}
T {Power-down clamp (R5): VCG falls with tau 24 to 38 ns, slower than the drains ring down (5 to 10 ns)} 3300 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3320 -350 0 0 {name=RC1
w=16e-6
l=13.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3320 -380 0 0 {name=l53 lab=VCG}
C {lab_pin.sym} 3320 -320 0 0 {name=l54 lab=nc1}
T {RC1 225 ohm: with MNC, tau 24 to 38 ns on 130 pF (20 to 50 ns wanted); 16 um wide for the 4 mA start} 3360 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -190 0 0 {name=MNC
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 -220 0 0 {name=l55 lab=nc1}
C {lab_pin.sym} 3320 -160 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 3280 -190 0 0 {name=l57 lab=BONB}
C {lab_pin.sym} 3320 -190 0 0 {name=l58 lab=VSS}
T {MNC 26 ohm: a sixth of the path, so the rppd sets the time constant} 3360 -230 0 0 0.2 0.2 {}
T {VCG decap: at least 20 x Cgd of the two CG devices (2.41 pF each at ff over a 0 to 3.5 V drain swing)} 500 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CD
model=cap_cmim
w=75e-6
l=75e-6
m=13
spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l59 lab=VCG}
C {lab_pin.sym} 500 330 0 0 {name=l60 lab=VSS}
T {CD 13 x 75 x 75 um: 98.8 pF at cap bcs, 20.5 x 2 x 2.41 pF} 540 260 0 0 0.2 0.2 {}
T {No wire loads here: the drawn cell is extracted; VCG and VBB across the core are pa_ana's} 1900 260 0 0 0.2 0.2 {}
T {wiring, estimated in design/pa_top.spice.} 1900 280 0 0 0.2 0.2 {}
T {VBB, the CG well bias (R12, R23): 0.45 VDD while BIAS_ON (0.449 V ss, 0.473 V tt, 0.496 V ff), VSS when off} 4700 -500 0 0 0.3 0.3 {}
T {Slow path: 0.450 VDD (0.4486 to 0.4514); 3.0 k Thevenin, 87 uA at tt} 4700 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -350 0 0 {name=MPB
l=0.45u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4720 -380 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 4720 -320 0 0 {name=l64 lab=nb1}
C {lab_pin.sym} 4680 -350 0 0 {name=l65 lab=BONB}
C {lab_pin.sym} 4720 -350 0 0 {name=l66 lab=VDD}
T {MPB 200 um hv: 112 ohm tt, 180 ss_cold, under 3 % of the top; 2 nA off at ff_hot} 4760 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4720 -220 0 0 {name=RB1
w=1e-6
l=25.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4720 -250 0 0 {name=l67 lab=nb1}
C {lab_pin.sym} 4720 -190 0 0 {name=l68 lab=VBB}
T {RB1 6.55 k: 1 um wide as RB2, so the ratio tracks the rppd corners} 4760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4720 -50 0 0 {name=RB2
w=1e-6
l=21.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4720 -80 0 0 {name=l69 lab=VBB}
C {lab_pin.sym} 4720 -20 0 0 {name=l70 lab=VSS}
T {RB2 5.45 k: 3.0 k Thevenin holds VBB within 10 mV of the well's -3 to +3 uA; tau 330 ns alone} 4760 -90 0 0 0.2 0.2 {}
T {Fast path: only while FC and BIAS_ON; same ratio, 200 ohm Thevenin: VBB within 2 % in 56 to 91 ns} 6100 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 -350 0 0 {name=MPBF
l=0.45u
w=1600u
ng=160
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6120 -380 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 6120 -320 0 0 {name=l72 lab=nbf1}
C {lab_pin.sym} 6080 -350 0 0 {name=l73 lab=FCN}
C {lab_pin.sym} 6120 -350 0 0 {name=l74 lab=VDD}
T {MPBF 1600 um hv: 14 ohm tt, 22 ss_cold, 3 to 5 % of the top (800 um: -1.9 % at the window's end, ss_cold)} 6160 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6120 -220 0 0 {name=RBF1
w=4e-6
l=6.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6120 -250 0 0 {name=l75 lab=nbf1}
C {lab_pin.sym} 6120 -190 0 0 {name=l76 lab=VBB}
T {RBF1 430 ohm: 4 um wide for the 2.4 mA start} 6160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6120 -50 0 0 {name=RBF2
w=4e-6
l=5.28e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6120 -80 0 0 {name=l77 lab=VBB}
C {lab_pin.sym} 6120 -20 0 0 {name=l78 lab=nbf2}
T {RBF2 354 ohm: window-end error -0.5 % (ss_cold) to +0.7 % (ff_hot), after it at most -1.4 %} 6160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 110 0 0 {name=MNBF
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6120 80 0 0 {name=l79 lab=nbf2}
C {lab_pin.sym} 6120 140 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 6080 110 0 0 {name=l81 lab=FCE}
C {lab_pin.sym} 6120 110 0 0 {name=l82 lab=VSS}
T {MNBF 80 um: 10 ohm, 3 % of the foot} 6160 70 0 0 0.2 0.2 {}
T {Power-down clamp: VBB falls with tau 22 to 34 ns, with VCG, no faster than the soft stop} 7500 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 7520 -350 0 0 {name=RBC
w=4e-6
l=3.9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 7520 -380 0 0 {name=l83 lab=VBB}
C {lab_pin.sym} 7520 -320 0 0 {name=l84 lab=nbc1}
T {RBC 262 ohm: with MNBC, 288 ohm on about 110 pF} 7560 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7500 -190 0 0 {name=MNBC
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7520 -220 0 0 {name=l85 lab=nbc1}
C {lab_pin.sym} 7520 -160 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 7480 -190 0 0 {name=l87 lab=BONB}
C {lab_pin.sym} 7520 -190 0 0 {name=l88 lab=VSS}
T {MNBC 26 ohm: a tenth of the path} 7560 -230 0 0 0.2 0.2 {}
T {VBB decap against the drains' in-phase second harmonic through the drain-well junctions (R23)} 4700 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4700 300 0 0 {name=CDB
model=cap_cmim
w=75e-6
l=75e-6
m=12
spiceprefix=X}
C {lab_pin.sym} 4700 270 0 0 {name=l89 lab=VBB}
C {lab_pin.sym} 4700 330 0 0 {name=l90 lab=VSS}
T {CDB 12 x 75 x 75 um, 91 to 101 pF: ripple at the port 26 / 13 / 8 mV at 40 / 80 / 140 pF (ff_hot, 3 k source)} 4740 260 0 0 0.2 0.2 {}
