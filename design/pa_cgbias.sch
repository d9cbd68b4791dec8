v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cgbias: common-gate bias VCG for the hv cascode pair, with charging acceleration} -600 -700 0 0 0.4 0.4 {}
T {slow rppd divider (BIAS_ON) sets VCG = 0.995 VDD; fast divider of the same ratio (FC AND BIAS_ON) lands it in the window; rppd-limited clamp to VSS when BIAS_ON is low} -600 -660 0 0 0.25 0.25 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -540 0 0 {name=p3 lab=VCG}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=BIAS_ON}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=FC}
T {Local logic (R7): BONB = not BIAS_ON; FCN = not (FC and BIAS_ON), so a stray FC with BIAS_ON low never turns MPF on (R6); FCE = not FCN} -600 -450 0 0 0.25 0.25 {}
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
T {MPI1: BONB pull-up: turns MPS (1600 um hv gate) off and MNC on; BONB rises in 1.4 ns (10 to 90 %) at ss_cold} -540 -390 0 0 0.2 0.2 {}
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
T {MNI1: half of MPI1 (mobility ratio): BONB falls in 1.4 ns at ss_cold; leaks about 20 nA of the 56 nA off current at ff_hot} -540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MPN1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -580 -70 0 0 {name=l10 lab=FCN}
C {lab_pin.sym} -620 -100 0 0 {name=l11 lab=FC}
C {lab_pin.sym} -580 -100 0 0 {name=l12 lab=VDD}
T {MPN1: NAND pull-up: FCN rises in 2.1 ns at ss_cold, turning MPF (1200 um hv gate) off at the window end} -540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=MPN2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -580 30 0 0 {name=l14 lab=FCN}
C {lab_pin.sym} -620 0 0 0 {name=l15 lab=BIAS_ON}
C {lab_pin.sym} -580 0 0 0 {name=l16 lab=VDD}
T {MPN2: NAND pull-up for BIAS_ON low: MPF off at once at power-down; as wide as MPN1} -540 -40 0 0 0.2 0.2 {}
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
T {MNN1: NAND stack: FCN falls in 1.8 ns at ss_cold through two series devices, so MPF turns on with MPS} -540 60 0 0 0.2 0.2 {}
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
T {MNN2: NAND stack, BIAS_ON side (the AND with FC, R6); as wide as MNN1} -540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 350 0 0 {name=MPI2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 320 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -580 380 0 0 {name=l26 lab=FCE}
C {lab_pin.sym} -620 350 0 0 {name=l27 lab=FCN}
C {lab_pin.sym} -580 350 0 0 {name=l28 lab=VDD}
T {MPI2: FCE pull-up: only MNF (2 um) to drive} -540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 450 0 0 {name=MNI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 420 0 0 {name=l29 lab=FCE}
C {lab_pin.sym} -580 480 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -620 450 0 0 {name=l31 lab=FCN}
C {lab_pin.sym} -580 450 0 0 {name=l32 lab=VSS}
T {MNI2: FCE pull-down, minimum useful width} -540 410 0 0 0.2 0.2 {}
T {Slow path: divider on while BIAS_ON; VCG = RS2/(RS1+MPS+RS2) VDD = 0.995 VDD (R1), 30 to 42 uA; alone within 1 % in 107 to 170 ns} 500 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -350 0 0 {name=MPS
l=0.45u
w=1600u
ng=160
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -380 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 520 -320 0 0 {name=l34 lab=ns1}
C {lab_pin.sym} 480 -350 0 0 {name=l35 lab=BONB}
C {lab_pin.sym} 520 -350 0 0 {name=l36 lab=VDD}
T {MPS: 1600 um hv: at ss_cold it passes 3 uA/um at |Vgs| 1.0 V, 4.8 mA against the 6 mA the top asks at the start (1200 um: 1 % in 185 ns, 2400 um: 165 ns, ss_cold); Ron 14 ohm tt, 22 ss_cold; hv leaks 9 pA/um at ff_hot (lv 2.5 nA/um)} 560 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -220 0 0 {name=RS1
w=16e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -250 0 0 {name=l37 lab=ns1}
C {lab_pin.sym} 520 -190 0 0 {name=l38 lab=VCG}
T {RS1: top, 134 ohm tt (149 with MPS): tau about 31 ns on about 210 pF; divider alone within 1 % in 135 ns tt, 170 ns ss_cold (235 ns target); 16 um wide for the 6 to 7 mA start} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -50 0 0 {name=RS2
w=1e-6
l=113.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -80 0 0 {name=l39 lab=VCG}
C {lab_pin.sym} 520 -20 0 0 {name=l40 lab=VSS}
T {RS2: bottom, 29.2 k tt = 199 x the top with MPS: ratio 0.995 (0.9948 to 0.9951 across corners) and 35 uA tt; 1 um wide; no current when off (VCG clamped)} 560 -90 0 0 0.2 0.2 {}
T {Fast path (charging acceleration): on only while FC and BIAS_ON; same ratio as the slow divider, 147 ohm top at tt (74 ohm with the divider), so no overshoot} 1900 -450 0 0 0.25 0.25 {}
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
T {MPF: 1200 um hv: Ron 19 ohm tt, 29 ss_cold, an eighth of the top, so the fast ratio tracks the slow one; with MPS within 2 % in 46 to 76 ns of the 125 ns window; 11 nA off at ff_hot} 1960 -390 0 0 0.2 0.2 {}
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
T {RF1: series rppd, 128 ohm tt (147 with MPF): supply peak 7.7 to 15.8 mA with the divider; 16 um wide for it} 1960 -260 0 0 0.2 0.2 {}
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
T {RF2: switched foot, 28.7 k + MNF = 199 x the fast top: the fast path lands on the slow ratio (window-end error -0.13 to +0.01 %)} 1960 -90 0 0 0.2 0.2 {}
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
T {MNF: foot switch: 420 ohm in a 29 k foot is a 0.007 % ratio shift} 1960 70 0 0 0.2 0.2 {}
T {Power-down clamp (R5): rppd-limited, VCG falls with tau 25 to 40 ns, slower than the drains ring down (5 to 10 ns)} 3300 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3320 -350 0 0 {name=RC1
w=16e-6
l=7.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3320 -380 0 0 {name=l53 lab=VCG}
C {lab_pin.sym} 3320 -320 0 0 {name=l54 lab=nc1}
T {RC1: with MNC 150 ohm tt on about 210 pF: fall time constant 24.8 to 40.4 ns across corners (20 to 50 ns wanted); 16 um wide for the 7 mA start of the fall} 3360 -390 0 0 0.2 0.2 {}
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
T {MNC: clamp switch: 26 ohm, a sixth of the path, so the time constant follows the rppd} 3360 -230 0 0 0.2 0.2 {}
T {VCG decap: cap_cmim >= 20 x Cgd of the two CG devices (Cgd = dQg/dVd over a 0 to 3.5 V drain swing, one 12 mm device built as in pa_core, 125 x 96 um: 3.40 pF tt, 3.68 pF ff_cold, 3.74 pF ff_hot). Rule: decap >= 20 x Cgd} 500 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CD
model=cap_cmim
w=75e-6
l=75e-6
m=21
spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l59 lab=VCG}
C {lab_pin.sym} 500 330 0 0 {name=l60 lab=VSS}
T {CD: 21 x 75 um x 75 um: 159.7 pF at cap bcs (7.60 pF each) >= 20 x 2 x 3.74 pF (Cgd at ff_hot) = 149.5 pF (21.4 x); holds VCG against drain coupling} 540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 300 0 0 {name=CW
model=cparasitic
C=200f
spiceprefix=X}
C {lab_pin.sym} 1900 270 0 0 {name=l61 lab=VCG}
C {lab_pin.sym} 1900 330 0 0 {name=l62 lab=VSS}
T {CW: estimated wire load of the VCG net across the core, about 1 mm at 0.2 fF/um} 1940 260 0 0 0.2 0.2 {}
