v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_drv: tapered lv chain NAND(IN,EN) + 5 inverters, taper ~2.5. IN->OUT non-inverting.} -400 -400 0 0 0.3 0.3 {}
T {EN low: S1 high, chain static (R8), hv header opens the chain rail VDDV, keeper holds OUT low.} -400 -370 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p900 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p901 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p902 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p903 lab=OUT}
C {ipin.sym} -400 -220 0 0 {name=p904 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=VDD}
T {local ENB inverter (R7) PMOS: turns the header off; speed not needed} 160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNE
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 780 -200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 820 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 820 -200 0 0 {name=l8 lab=VSS}
T {local ENB inverter NMOS: pulls the header gate (~7 pF) down in a few ns:} 860 -240 0 0 0.2 0.2 {}
T {fast enough for start-up, slow enough to limit the rail inrush} 860 -222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 20 0 0 {name=MPH
l=0.4u
w=7000u
ng=700
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -10 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 80 20 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 120 50 0 0 {name=l11 lab=VDDV}
C {lab_pin.sym} 120 20 0 0 {name=l12 lab=VDD}
T {hv header: the lv chain leaks ~8 nA/um of PMOS at ff 85 C; hv leaks ~16 pA/um.} 160 -20 0 0 0.2 0.2 {}
T {Wide for a small average-current drop (~20 mV at ss_cold)} 160 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 20 0 0 {name=CV
model=cap_cmim
w=75e-6
l=75e-6
m=3
spiceprefix=X}
C {lab_pin.sym} 800 -10 0 0 {name=l13 lab=VDDV}
C {lab_pin.sym} 800 50 0 0 {name=l14 lab=VSS}
T {virtual-rail decap, 3 x 75x75 um (~25 pF): supplies the edge charge (~2 pC per edge)} 860 -20 0 0 0.2 0.2 {}
T {so the header carries only the mean current; ripple ~30 mV at tt} 860 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MN1I
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 210 0 0 {name=l15 lab=S1}
C {lab_pin.sym} 80 240 0 0 {name=l16 lab=IN}
C {lab_pin.sym} 120 270 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 120 240 0 0 {name=l18 lab=VSS}
T {NAND NMOS on IN, output side: series pair ~2x the stage-2 NMOS share;} 160 200 0 0 0.2 0.2 {}
T {sets the input capacitance seen by pa_buf} 160 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MN1E
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 210 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 780 240 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 820 240 0 0 {name=l22 lab=VSS}
T {NAND NMOS on EN (R8: EN gates the first stage), rail side: as MN1I} 860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 460 0 0 {name=MP1I
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 430 0 0 {name=l23 lab=VDDV}
C {lab_pin.sym} 80 460 0 0 {name=l24 lab=IN}
C {lab_pin.sym} 120 490 0 0 {name=l25 lab=S1}
C {lab_pin.sym} 120 460 0 0 {name=l26 lab=VDD}
T {NAND PMOS on IN: 3x the series pair (4 um equivalent), the P/N ratio of pa_buf,} 160 420 0 0 0.2 0.2 {}
T {so the NAND trip tracks the buffer trip over corners} 160 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 460 0 0 {name=MP1E
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l27 lab=VDDV}
C {lab_pin.sym} 780 460 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 820 490 0 0 {name=l29 lab=S1}
C {lab_pin.sym} 820 460 0 0 {name=l30 lab=VDD}
T {NAND PMOS on EN: holds S1 high while EN low and the rail is up; static, minimum} 860 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=MP2
l=0.13u
w=15u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 650 0 0 {name=l31 lab=VDDV}
C {lab_pin.sym} 80 680 0 0 {name=l32 lab=S1}
C {lab_pin.sym} 120 710 0 0 {name=l33 lab=S2}
C {lab_pin.sym} 120 680 0 0 {name=l34 lab=VDD}
T {stage 2 PMOS: 3x MN2: P/N 3 keeps the trip points of the chain together} 160 640 0 0 0.2 0.2 {}
T {(2.4 swallowed the pulse at ss_cold)} 160 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=MN2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 650 0 0 {name=l35 lab=S2}
C {lab_pin.sym} 780 680 0 0 {name=l36 lab=S1}
C {lab_pin.sym} 820 710 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 680 0 0 {name=l38 lab=VSS}
T {stage 2 NMOS: taper ~2.5 to the next stage (~4 gave 100 to 200 ps edges)} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MP3
l=0.13u
w=36u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 870 0 0 {name=l39 lab=VDDV}
C {lab_pin.sym} 80 900 0 0 {name=l40 lab=S2}
C {lab_pin.sym} 120 930 0 0 {name=l41 lab=S3}
C {lab_pin.sym} 120 900 0 0 {name=l42 lab=VDD}
T {stage 3 PMOS: 3x MN3: P/N 3 keeps the trip points of the chain together} 160 860 0 0 0.2 0.2 {}
T {(2.4 swallowed the pulse at ss_cold)} 160 878 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MN3
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 0 {name=l43 lab=S3}
C {lab_pin.sym} 780 900 0 0 {name=l44 lab=S2}
C {lab_pin.sym} 820 930 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l46 lab=VSS}
T {stage 3 NMOS: taper ~2.5 to the next stage (~4 gave 100 to 200 ps edges)} 860 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1120 0 0 {name=MP4
l=0.13u
w=90u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1090 0 0 {name=l47 lab=VDDV}
C {lab_pin.sym} 80 1120 0 0 {name=l48 lab=S3}
C {lab_pin.sym} 120 1150 0 0 {name=l49 lab=S4}
C {lab_pin.sym} 120 1120 0 0 {name=l50 lab=VDD}
T {stage 4 PMOS: 3x MN4: P/N 3 keeps the trip points of the chain together} 160 1080 0 0 0.2 0.2 {}
T {(2.4 swallowed the pulse at ss_cold)} 160 1098 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MN4
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1090 0 0 {name=l51 lab=S4}
C {lab_pin.sym} 780 1120 0 0 {name=l52 lab=S3}
C {lab_pin.sym} 820 1150 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 820 1120 0 0 {name=l54 lab=VSS}
T {stage 4 NMOS: taper ~2.5 to the next stage (~4 gave 100 to 200 ps edges)} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1340 0 0 {name=MP5
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1310 0 0 {name=l55 lab=VDDV}
C {lab_pin.sym} 80 1340 0 0 {name=l56 lab=S4}
C {lab_pin.sym} 120 1370 0 0 {name=l57 lab=S5}
C {lab_pin.sym} 120 1340 0 0 {name=l58 lab=VDD}
T {stage 5 PMOS: 2x MN5: stage before last, NMOS favoured so S5 falls fast (OUT rise)} 160 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1340 0 0 {name=MN5
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1310 0 0 {name=l59 lab=S5}
C {lab_pin.sym} 780 1340 0 0 {name=l60 lab=S4}
C {lab_pin.sym} 820 1370 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 820 1340 0 0 {name=l62 lab=VSS}
T {stage 5 NMOS: taper ~2.5 to the next stage (~4 gave 100 to 200 ps edges)} 860 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1560 0 0 {name=MP6
l=0.13u
w=400u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1530 0 0 {name=l63 lab=VDDV}
C {lab_pin.sym} 80 1560 0 0 {name=l64 lab=S5}
C {lab_pin.sym} 120 1590 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 120 1560 0 0 {name=l66 lab=VDD}
T {last stage PMOS: ~3x MN6 for equal edges; scale MN6, MP6 with the switch width} 160 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=MN6
l=0.13u
w=130u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1530 0 0 {name=l67 lab=OUT}
C {lab_pin.sym} 780 1560 0 0 {name=l68 lab=S5}
C {lab_pin.sym} 820 1590 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 820 1560 0 0 {name=l70 lab=VSS}
T {last stage NMOS: with MP6, 45 to 50 ps edges at tt into a 700 um lv switch (40 ps not met);} 860 1520 0 0 0.2 0.2 {}
T {input cap ~0.8 pF ~ the switch gate: taper ~1, set by the edge limit} 860 1538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1780 0 0 {name=MNK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1750 0 0 {name=l71 lab=OUT}
C {lab_pin.sym} 80 1780 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 120 1810 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 120 1780 0 0 {name=l74 lab=VSS}
T {keeper (R8): holds OUT low while the header is off; off when enabled} 160 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1780 0 0 {name=CW1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 800 1750 0 0 {name=l75 lab=S1}
C {lab_pin.sym} 800 1810 0 0 {name=l76 lab=VSS}
T {wire load S1: ~10 um} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2000 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 100 1970 0 0 {name=l77 lab=S4}
C {lab_pin.sym} 100 2030 0 0 {name=l78 lab=VSS}
T {wire load on the stage before last: ~30 um} 160 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2000 0 0 {name=CW5
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l79 lab=S5}
C {lab_pin.sym} 800 2030 0 0 {name=l80 lab=VSS}
T {wire load on the last stage input: ~60 um across its fingers} 860 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2220 0 0 {name=CWO
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 100 2190 0 0 {name=l81 lab=OUT}
C {lab_pin.sym} 100 2250 0 0 {name=l82 lab=VSS}
T {wire load OUT: ~200 um route to the switch gate} 160 2180 0 0 0.2 0.2 {}
