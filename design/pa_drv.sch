v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_drv: NAND(IN,ENC) + 4 inverters + last stage, IN->OUT non-inverting; stage 2 current-starved by a duty loop (R13).} -400 -400 0 0 0.3 0.3 {}
T {No header in stages 1 to 5 (R14): the front is parked by the NAND (S1 high, OUT low); the last stage runs on the soft rail VDDO (R5).} -400 -370 0 0 0.3 0.3 {}
T {DUTY LOOP: OUT averaged (RF1, RF2, CF) against a tap of VDDO (RT1, RT2, CT) by a two-stage PMOS-input OTA, PI (RZ, CC) into VC; VC and VCN starve stage 2. Runs once VDDO is up (VUP); before that VC is preset from PON, and while the chain is parked X and VC are held as one pair.} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -270 0 0 {name=p900 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p901 lab=VSS}
C {ipin.sym} -400 -230 0 0 {name=p902 lab=IN}
C {opin.sym} -400 -210 0 0 {name=p903 lab=OUT}
C {ipin.sym} -400 -190 0 0 {name=p904 lab=EN}
C {ipin.sym} -400 -170 0 0 {name=p905 lab=PON}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=VDD}
T {local ENB inverter (R7) PMOS: at EN falling starts HG up through RS; 4 um so RS, not the PMOS,} 160 -240 0 0 0.2 0.2 {}
T {sets the soft-stop current} 160 -222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 780 -200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 820 -170 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 820 -200 0 0 {name=l8 lab=VSS}
T {local ENB inverter NMOS: at EN rising pulls RS low; 4 um is far stronger than RS;} 860 -240 0 0 0.2 0.2 {}
T {8 um only added ~13 nA of leakage at ff 85 C} 860 -222 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 20 0 0 {name=RS
w=2e-6
l=9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -10 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 100 50 0 0 {name=l10 lab=HG}
T {soft start/stop (R5): ~1.2 kohm sets the Miller current into CM: HG sits on the MPO plateau} 160 -20 0 0 0.2 0.2 {}
T {while VDDO ramps at I/CM, 10 to 20 ns each way at tt; 2 um wide for ~0.4 mA} 160 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 20 0 0 {name=CM
model=cap_cmim
w=45e-6
l=45e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -10 0 0 {name=l11 lab=HG}
C {lab_pin.sym} 800 50 0 0 {name=l12 lab=VDDO}
T {Miller cap HG-VDDO, 45x45 um (~3 pF, plus MPO Cgd): with RS, VDDO (the last stage rail, hence} 860 -20 0 0 0.2 0.2 {}
T {the switch-gate swing and the stack current) ramps in ~10 to 20 ns instead of ~1 ns} 860 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 240 0 0 {name=MPO
l=0.4u
w=5000u
ng=500
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 210 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 80 240 0 0 {name=l14 lab=HG}
C {lab_pin.sym} 120 270 0 0 {name=l15 lab=VDDO}
C {lab_pin.sym} 120 240 0 0 {name=l16 lab=VDD}
T {soft header of the last stage (rail VDDO), gate HG: hv for leakage (~12 pA/um at ff 85 C);} 160 200 0 0 0.2 0.2 {}
T {5000 um: ~20 mV drop at tt (8000 um bought 0.04 dB, cost more gate to slew)} 160 218 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 240 0 0 {name=CVO
model=cap_cmim
w=75e-6
l=75e-6
m=3
spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=l17 lab=VDDO}
C {lab_pin.sym} 800 270 0 0 {name=l18 lab=VSS}
T {VDDO decap 3 x 75x75 um (~25 pF): the last stage edge charge (~2 pC)} 860 200 0 0 0.2 0.2 {}
T {so MPO carries only the mean current} 860 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 460 0 0 {name=MPC
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 430 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 80 460 0 0 {name=l20 lab=HG}
C {lab_pin.sym} 120 490 0 0 {name=l21 lab=ENC}
C {lab_pin.sym} 120 460 0 0 {name=l22 lab=VDD}
T {chain-enable inverter PMOS, 4x MNC: trip high (~0.65 V), above the MPO plateau,} 160 420 0 0 0.2 0.2 {}
T {so the chain starts before VDDO rises and stops only after VDDO has ramped down} 160 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=MNC
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l23 lab=ENC}
C {lab_pin.sym} 780 460 0 0 {name=l24 lab=HG}
C {lab_pin.sym} 820 490 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 820 460 0 0 {name=l26 lab=VSS}
T {chain-enable inverter NMOS, L 1 um: weak on purpose (trip high); with 1 um / 0.13 um the trip sat} 860 420 0 0 0.2 0.2 {}
T {near the ff_hot plateau and the chain stopped with VDDO still at 0.65 V} 860 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=MPD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 650 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 80 680 0 0 {name=l28 lab=ENC}
C {lab_pin.sym} 120 710 0 0 {name=l29 lab=ENCB}
C {lab_pin.sym} 120 680 0 0 {name=l30 lab=VDD}
T {ENCB inverter PMOS (R7) for MNDO; small, its Cgd is all that ENC sees} 160 640 0 0 0.2 0.2 {}
T {(8 um of NOR PMOS on ENC coupled 0.12 V into it, pa_drv-nor-enc-coupling.md)} 160 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=MND
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 650 0 0 {name=l31 lab=ENCB}
C {lab_pin.sym} 780 680 0 0 {name=l32 lab=ENC}
C {lab_pin.sym} 820 710 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 820 680 0 0 {name=l34 lab=VSS}
T {ENCB inverter NMOS: minimum; ~20 fF of gates to drive, speed not needed} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MN1I
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 870 0 0 {name=l35 lab=S1}
C {lab_pin.sym} 80 900 0 0 {name=l36 lab=IN}
C {lab_pin.sym} 120 930 0 0 {name=l37 lab=N1}
C {lab_pin.sym} 120 900 0 0 {name=l38 lab=VSS}
T {NAND NMOS on IN, output side: series pair 12/12 um against MP1I 18 um (P/N 3 as pa_buf, so the} 160 860 0 0 0.2 0.2 {}
T {NAND trip tracks the buffer trip); S1 drives stage 2's 26 um at fanout ~1} 160 878 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MN1E
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 0 {name=l39 lab=N1}
C {lab_pin.sym} 780 900 0 0 {name=l40 lab=ENC}
C {lab_pin.sym} 820 930 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l42 lab=VSS}
T {NAND NMOS on ENC (R8: the enable gates the first stage), rail side: as MN1I} 860 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1120 0 0 {name=MP1I
l=0.13u
w=18u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1090 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 80 1120 0 0 {name=l44 lab=IN}
C {lab_pin.sym} 120 1150 0 0 {name=l45 lab=S1}
C {lab_pin.sym} 120 1120 0 0 {name=l46 lab=VDD}
T {NAND PMOS on IN, on VDD itself (R14: no header in the fast path): 1.5x the series pair} 160 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1120 0 0 {name=MP1E
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1090 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 780 1120 0 0 {name=l48 lab=ENC}
C {lab_pin.sym} 820 1150 0 0 {name=l49 lab=S1}
C {lab_pin.sym} 820 1120 0 0 {name=l50 lab=VDD}
T {NAND PMOS on ENC: parks S1 at VDD while disabled (R15: rail and node held through FAST);} 860 1080 0 0 0.2 0.2 {}
T {2 um so the toggling IN can't pump S1 in FAST} 860 1098 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1340 0 0 {name=MP2
l=0.13u
w=27u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1310 0 0 {name=l51 lab=PS}
C {lab_pin.sym} 80 1340 0 0 {name=l52 lab=S1}
C {lab_pin.sym} 120 1370 0 0 {name=l53 lab=S2}
C {lab_pin.sym} 120 1340 0 0 {name=l54 lab=VDD}
T {stage 2 PMOS (input device): 27 um, 1.5x the first cut: with 18 um the pa bench at ss_cold lost a pulse every 5 cycles} 160 1300 0 0 0.2 0.2 {}
T {(notes/pa_drv-ss-cold-pulse-loss-with-loop.md); its source PS is starved by MPS} 160 1318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1340 0 0 {name=MN2
l=0.13u
w=10.5u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1310 0 0 {name=l55 lab=S2}
C {lab_pin.sym} 780 1340 0 0 {name=l56 lab=S1}
C {lab_pin.sym} 820 1370 0 0 {name=l57 lab=NS}
C {lab_pin.sym} 820 1340 0 0 {name=l58 lab=VSS}
T {stage 2 NMOS (input device), source NS starved by MNS; 10.5 um (P/N 2.6, 1.5x with MP2) keeps the loop's equilibrium} 860 1300 0 0 0.2 0.2 {}
T {mid-range of VC at tt, so the range reaches 45 +/- 15 % both ways there (8 um with MP2 18, MPS 24 um: 26 to 58 %)} 860 1318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1560 0 0 {name=MPS
l=0.13u
w=48u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1530 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 80 1560 0 0 {name=l60 lab=VC}
C {lab_pin.sym} 120 1590 0 0 {name=l61 lab=PS}
C {lab_pin.sym} 120 1560 0 0 {name=l62 lab=VDD}
T {pull-up starve device, gate VC: VC up slows S2 (and OUT) rising, duty down; 48 um, 1.8x MP2 (with MP2 18:} 160 1520 0 0 0.2 0.2 {}
T {24 um gave 29 to 59 % at tt; 40 um put the equilibrium in its flat region, loop 3x slower)} 160 1538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=MPF
l=0.13u
w=9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1530 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 780 1560 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 820 1590 0 0 {name=l65 lab=PS}
C {lab_pin.sym} 820 1560 0 0 {name=l66 lab=VDD}
T {pull-up floor, always on, so the duty range is bounded; 9 um kept when stage 2 grew (13.5 um: range 37 to 58 % at tt;} 860 1520 0 0 0.2 0.2 {}
T {6/3.5 and 7/4 um floors: pa at ss_cold lost pulses again; 6/3.5 um gave ff_hot 27 to 62 %)} 860 1538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1780 0 0 {name=MNS
l=0.13u
w=24u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1750 0 0 {name=l67 lab=NS}
C {lab_pin.sym} 80 1780 0 0 {name=l68 lab=VCN}
C {lab_pin.sym} 120 1810 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 120 1780 0 0 {name=l70 lab=VSS}
T {pull-down starve device, gate VCN = VC + |Vgs(MPL)|: VC up speeds S2 falling, duty down; 24 um, 1.5x with stage 2} 160 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1780 0 0 {name=MNF
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1750 0 0 {name=l71 lab=NS}
C {lab_pin.sym} 780 1780 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 820 1810 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 820 1780 0 0 {name=l74 lab=VSS}
T {pull-down floor, always on, as MPF; 5 um kept (7.5 um with 13.5 um MPF)} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2000 0 0 {name=MPL
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1970 0 0 {name=l75 lab=VCN}
C {lab_pin.sym} 80 2000 0 0 {name=l76 lab=VC}
C {lab_pin.sym} 120 2030 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 120 2000 0 0 {name=l78 lab=VCN}
T {level shift VC -> VCN (PMOS follower, bulk on source): about one threshold, which tracks the} 160 1960 0 0 0.2 0.2 {}
T {NMOS threshold over corners, so both starve devices are on at the loop's equilibrium} 160 1978 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MPLI
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1970 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 780 2000 0 0 {name=l80 lab=PB}
C {lab_pin.sym} 820 2030 0 0 {name=l81 lab=VCN}
C {lab_pin.sym} 820 2000 0 0 {name=l82 lab=VDD}
T {follower current, 1/4 of the tail (~4 uA): off with the bias} 860 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2220 0 0 {name=MP3
l=0.13u
w=28u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2190 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 80 2220 0 0 {name=l84 lab=S2}
C {lab_pin.sym} 120 2250 0 0 {name=l85 lab=S3}
C {lab_pin.sym} 120 2220 0 0 {name=l86 lab=VDD}
T {stage 3 PMOS: P/N 2.4; stage 2's load, so the starve range holds (19/8 um: dutyloop tt 31 to 58 %)} 160 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2220 0 0 {name=MN3
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2190 0 0 {name=l87 lab=S3}
C {lab_pin.sym} 780 2220 0 0 {name=l88 lab=S2}
C {lab_pin.sym} 820 2250 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 820 2220 0 0 {name=l90 lab=VSS}
T {stage 3 NMOS} 860 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2440 0 0 {name=MP4
l=0.15u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2410 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 80 2440 0 0 {name=l92 lab=S3}
C {lab_pin.sym} 120 2470 0 0 {name=l93 lab=S4}
C {lab_pin.sym} 120 2440 0 0 {name=l94 lab=VDD}
T {stage 4 PMOS: fanout ~3.2 into stage 5; L 0.15 um, off when parked: half the leakage of 0.13 um} 160 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2440 0 0 {name=MN4
l=0.13u
w=17u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2410 0 0 {name=l95 lab=S4}
C {lab_pin.sym} 780 2440 0 0 {name=l96 lab=S3}
C {lab_pin.sym} 820 2470 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 820 2440 0 0 {name=l98 lab=VSS}
T {stage 4 NMOS} 860 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2660 0 0 {name=MP5
l=0.13u
w=110u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2630 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 80 2660 0 0 {name=l100 lab=S4}
C {lab_pin.sym} 120 2690 0 0 {name=l101 lab=S5}
C {lab_pin.sym} 120 2660 0 0 {name=l102 lab=VDD}
T {stage 5 PMOS: fanout ~2.9 into the last stage (R38); 100/64 um lost pulses in pa at ss_cold} 160 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2660 0 0 {name=MN5
l=0.13u
w=70u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2630 0 0 {name=l103 lab=S5}
C {lab_pin.sym} 780 2660 0 0 {name=l104 lab=S4}
C {lab_pin.sym} 820 2690 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 820 2660 0 0 {name=l106 lab=VSS}
T {stage 5 NMOS: P/N 1.6, it turns MP6 on (the switch turn-on edge); 56 um with the old stage 4: duty range 15 to 55 %} 860 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2880 0 0 {name=MP6
l=0.13u
w=300u
ng=60
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2850 0 0 {name=l107 lab=VDDO}
C {lab_pin.sym} 80 2880 0 0 {name=l108 lab=S5}
C {lab_pin.sym} 120 2910 0 0 {name=l109 lab=OUT}
C {lab_pin.sym} 120 2880 0 0 {name=l110 lab=VDD}
T {last stage PMOS on the soft rail VDDO: the switch's turn-on edge, at a drain of 1.4 to 2 V either way; swing follows VDDO} 160 2840 0 0 0.2 0.2 {}
T {(240 um: ss_hot -0.15 dB, pa_drv-pa_outnet-hot-corner-retune.md)} 160 2858 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2880 0 0 {name=MN6
l=0.13u
w=220u
ng=44
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2850 0 0 {name=l111 lab=OUT}
C {lab_pin.sym} 780 2880 0 0 {name=l112 lab=S5}
C {lab_pin.sym} 820 2910 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 820 2880 0 0 {name=l114 lab=VSS}
T {last stage NMOS: 220 um, the switch's turn-off edge, where the stack carries its peak current; pa ss_hot, L0 0.85 nH, 100 / 160 / 220 um:} 860 2840 0 0 0.2 0.2 {}
T {24.8 / 25.3 / 25.5 % for 0.9 / 1.5 mW more pdrv; MP6, MN5/MP5 up too lost PAE at ff_hot (notes/pa_drv-last-stage-scaling.md)} 860 2858 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3100 0 0 {name=MNDO
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 3070 0 0 {name=l115 lab=VDDO}
C {lab_pin.sym} 80 3100 0 0 {name=l116 lab=ENCB}
C {lab_pin.sym} 120 3130 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 120 3100 0 0 {name=l118 lab=VSS}
T {VDDO held at VSS whenever the chain is off (OFF and FAST, and after the soft stop): a re-enable} 160 3060 0 0 0.2 0.2 {}
T {never starts from a charged rail; also holds the tap VT at VSS there; 8 um: 25 pF in ~10 ns} 160 3078 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3100 0 0 {name=MNK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 3070 0 0 {name=l119 lab=OUT}
C {lab_pin.sym} 780 3100 0 0 {name=l120 lab=HG}
C {lab_pin.sym} 820 3130 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 820 3100 0 0 {name=l122 lab=VSS}
T {keeper (R8): holds OUT low while VDDO is down (gate HG high); off when enabled;} 860 3060 0 0 0.2 0.2 {}
T {2 um, so it hardly loads the last stage during the soft stop} 860 3078 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 3320 0 0 {name=RF1
w=0.5e-6
l=38e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 3290 0 0 {name=l123 lab=OUT}
C {lab_pin.sym} 100 3350 0 0 {name=l124 lab=VF}
T {duty filter: OUT averaged by RF1/RF2 (~20 kohm each, halves it, so the OTA input sits near} 160 3280 0 0 0.2 0.2 {}
T {0.22 VDDO where a PMOS pair has headroom at 1.0 V) and CF: ~2 ns, ~15 mV of carrier ripple} 160 3298 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3320 0 0 {name=RF2
w=0.5e-6
l=38e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 3290 0 0 {name=l125 lab=VF}
C {lab_pin.sym} 800 3350 0 0 {name=l126 lab=VSS}
T {lower half of the filter divider, same rppd as RF1 (ratio, not value, sets the duty)} 860 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 3540 0 0 {name=CF
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 100 3510 0 0 {name=l127 lab=VF}
C {lab_pin.sym} 100 3570 0 0 {name=l128 lab=VSS}
T {filter cap 12x12 um (~0.21 pF): with RF1||RF2 a ~2 ns pole} 160 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3540 0 0 {name=RT1
w=0.5e-6
l=151e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 3510 0 0 {name=l129 lab=VDDO}
C {lab_pin.sym} 800 3570 0 0 {name=l130 lab=VT}
T {duty tap from the last-stage rail VDDO (so it tracks the soft start and the MPO drop): VT = 0.2156 VDDO} 860 3500 0 0 0.2 0.2 {}
T {against VF = mean(OUT)/2; RT2 41.5 um (41: pa duty 43.2 % n side at ff_cold, 45.7 % p at ss_hot; centred)} 860 3518 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 3760 0 0 {name=RT2
w=0.5e-6
l=41.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 3730 0 0 {name=l131 lab=VT}
C {lab_pin.sym} 100 3790 0 0 {name=l132 lab=VSS}
T {lower leg of the tap: ~100 kohm in all, ~10 uA from VDDO, nothing when off} 160 3720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 3760 0 0 {name=CT
model=cap_cmim
w=13e-6
l=13e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 3730 0 0 {name=l133 lab=VT}
C {lab_pin.sym} 800 3790 0 0 {name=l134 lab=VSS}
T {tap cap 13x13 um (~4 ns): VT follows VDDO's ramp a little behind VF, which offsets the last stage's} 860 3720 0 0 0.2 0.2 {}
T {weak pull-up while VDDO is low, so the loop does not push the duty up during the soft start (R21)} 860 3738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3980 0 0 {name=MPR
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 3950 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 80 3980 0 0 {name=l136 lab=PB}
C {lab_pin.sym} 120 4010 0 0 {name=l137 lab=PB}
C {lab_pin.sym} 120 3980 0 0 {name=l138 lab=VDD}
T {bias: diode PMOS, L 1 um, with RREF ~16 uA at tt; on only while VUP is high} 160 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3980 0 0 {name=RREF
w=0.5e-6
l=48e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 3950 0 0 {name=l139 lab=PB}
C {lab_pin.sym} 800 4010 0 0 {name=l140 lab=NR}
T {bias resistor ~25 kohm: (VDD - Vsg)/R, 8 to 20 uA over the corners} 860 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4200 0 0 {name=MNR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 4170 0 0 {name=l141 lab=NR}
C {lab_pin.sym} 80 4200 0 0 {name=l142 lab=VUP}
C {lab_pin.sym} 120 4230 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 120 4200 0 0 {name=l144 lab=VSS}
T {bias switch on VUP: the loop draws nothing while the chain is off, and runs only once VDDO is up} 160 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4200 0 0 {name=MPT
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 4170 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 780 4200 0 0 {name=l146 lab=PB}
C {lab_pin.sym} 820 4230 0 0 {name=l147 lab=CS}
C {lab_pin.sym} 820 4200 0 0 {name=l148 lab=VDD}
T {OTA tail, mirror of MPR 1:1} 860 4160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4420 0 0 {name=MPA
l=1.5u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 4390 0 0 {name=l149 lab=CS}
C {lab_pin.sym} 80 4420 0 0 {name=l150 lab=VT}
C {lab_pin.sym} 120 4450 0 0 {name=l151 lab=DA}
C {lab_pin.sym} 120 4420 0 0 {name=l152 lab=VDD}
T {OTA input pair, PMOS (inputs at ~0.21 VDDO, where it has headroom at 1.0 V): 12/1.5 um for matching} 160 4380 0 0 0.2 0.2 {}
T {(8/1 um with a 2/0.5 um mirror: 16.5 mV of offset, 47.9 % duty, in 1 of 10 tt samples); input on VT} 160 4398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4420 0 0 {name=MPB
l=1.5u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 4390 0 0 {name=l153 lab=CS}
C {lab_pin.sym} 780 4420 0 0 {name=l154 lab=VF}
C {lab_pin.sym} 820 4450 0 0 {name=l155 lab=X}
C {lab_pin.sym} 820 4420 0 0 {name=l156 lab=VDD}
T {OTA input on VF: VF above VT lowers X, raises VC: duty down} 860 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4640 0 0 {name=MNA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 4610 0 0 {name=l157 lab=DA}
C {lab_pin.sym} 80 4640 0 0 {name=l158 lab=DA}
C {lab_pin.sym} 120 4670 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 120 4640 0 0 {name=l160 lab=VSS}
T {first-stage mirror load, diode side, 4/1 um: matching against its pole; 2/0.5 um kept the pole} 160 4600 0 0 0.2 0.2 {}
T {higher, but with the 8/1 um pair one of 10 tt samples settled at 47.9 %} 160 4618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4640 0 0 {name=MNB
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 4610 0 0 {name=l161 lab=X}
C {lab_pin.sym} 780 4640 0 0 {name=l162 lab=DA}
C {lab_pin.sym} 820 4670 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 820 4640 0 0 {name=l164 lab=VSS}
T {first-stage mirror load, output X; X sits at DA whatever VC is, so the first stage is balanced} 860 4600 0 0 0.2 0.2 {}
T {(one stage with VC on the mirror: 9 mV of systematic offset at ss_cold, 2 % of duty)} 860 4618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4860 0 0 {name=MN2S
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 4830 0 0 {name=l165 lab=VC}
C {lab_pin.sym} 80 4860 0 0 {name=l166 lab=X}
C {lab_pin.sym} 120 4890 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 120 4860 0 0 {name=l168 lab=VSS}
T {second stage, common source: twice MNA at twice its current, so X = DA at balance} 160 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4860 0 0 {name=MP2S
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 4830 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 780 4860 0 0 {name=l170 lab=PB}
C {lab_pin.sym} 820 4890 0 0 {name=l171 lab=VC}
C {lab_pin.sym} 820 4860 0 0 {name=l172 lab=VDD}
T {second-stage load, as MPT (~16 uA): 8 uA left the loop oscillating at ss_hot (slew)} 860 4820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 5080 0 0 {name=RZ
w=0.5e-6
l=55e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 5050 0 0 {name=l173 lab=VC}
C {lab_pin.sym} 100 5110 0 0 {name=l174 lab=VZ}
T {PI zero ~28 kohm with CC (~6 ns, ~26 MHz): holds the phase near -90 deg up to the ss crossover,} 160 5040 0 0 0.2 0.2 {}
T {where the chain's gain from VC to duty is highest (13 kohm: ringing at ss_hot)} 160 5058 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 5080 0 0 {name=CC
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 5050 0 0 {name=l175 lab=VZ}
C {lab_pin.sym} 800 5110 0 0 {name=l176 lab=X}
T {Miller integrating cap 12x12 um (~0.22 pF), VC to X: crossover 16 MHz at tt, 12.5 to 20 at ff, 38 at ss_cold (68 deg);} 860 5040 0 0 0.2 0.2 {}
T {14x14 um left a ~9 ns tail after the pa bench's start at ss_cold (not settled in 160 cycles); 10x10 um: 40 deg} 860 5058 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 5300 0 0 {name=C2
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 100 5270 0 0 {name=l177 lab=VC}
C {lab_pin.sym} 100 5330 0 0 {name=l178 lab=VSS}
T {VC cap 3x3 um: rolls off the carrier ripple that RZ passes} 160 5260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 5300 0 0 {name=RP1
w=0.5e-6
l=192e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 5270 0 0 {name=l179 lab=PON}
C {lab_pin.sym} 800 5330 0 0 {name=l180 lab=VPRE}
T {preset divider from PON (buf_en): VPRE = VDD/3, inside VC's equilibria over the corners} 860 5260 0 0 0.2 0.2 {}
T {(0.25 V at ss_cold, 0.45 V at tt); no current in OFF; ~0.1 MOhm, VC preset in ~10 ns within FAST (>= 125 ns)} 860 5278 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 5520 0 0 {name=RP2
w=0.5e-6
l=96e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 5490 0 0 {name=l181 lab=VPRE}
C {lab_pin.sym} 100 5550 0 0 {name=l182 lab=VSS}
T {lower leg of the preset divider} 160 5480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5520 0 0 {name=MNP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 5490 0 0 {name=l183 lab=VC}
C {lab_pin.sym} 780 5520 0 0 {name=l184 lab=PON}
C {lab_pin.sym} 820 5550 0 0 {name=l185 lab=NP}
C {lab_pin.sym} 820 5520 0 0 {name=l186 lab=VSS}
T {preset switch, two NMOS in series (VPRE ~0.35 V passes well): VC held at VPRE while PON is high and} 860 5480 0 0 0.2 0.2 {}
T {VDDO is down (FAST, the first half of the soft start), so the loop starts centred (R21)} 860 5498 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5740 0 0 {name=MNP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 5710 0 0 {name=l187 lab=NP}
C {lab_pin.sym} 80 5740 0 0 {name=l188 lab=VUPB}
C {lab_pin.sym} 120 5770 0 0 {name=l189 lab=VPRE}
C {lab_pin.sym} 120 5740 0 0 {name=l190 lab=VSS}
T {second preset switch, gate VUPB: open once VDDO passes ~0.6 V. PON falls with EN, so at a stop} 160 5700 0 0 0.2 0.2 {}
T {VC is frozen instead (bias off with VUP) and the chain keeps its duty down the ramp; VPRE is 0 then,} 160 5718 0 0 0.2 0.2 {}
T {and VC at 0 stops the chain with the gate high at ss_cold (dutyloop)} 160 5736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5740 0 0 {name=MPV
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 5710 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 780 5740 0 0 {name=l192 lab=VDDO}
C {lab_pin.sym} 820 5770 0 0 {name=l193 lab=VUPB}
C {lab_pin.sym} 820 5740 0 0 {name=l194 lab=VDD}
T {VDDO-up detector PMOS: strong against MNV, trip ~0.6 V at tt; below ~0.45 V} 860 5700 0 0 0.2 0.2 {}
T {VDDO the last stage's PMOS cannot lift OUT, and a running loop wound VC to its end (duty 65 to 70 %)} 860 5718 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5960 0 0 {name=MNV
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 5930 0 0 {name=l195 lab=VUPB}
C {lab_pin.sym} 80 5960 0 0 {name=l196 lab=VDDO}
C {lab_pin.sym} 120 5990 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 120 5960 0 0 {name=l198 lab=VSS}
T {VDDO-up detector NMOS, L 1 um: weak on purpose (trip high)} 160 5920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5960 0 0 {name=MPW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 5930 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 780 5960 0 0 {name=l200 lab=VUPB}
C {lab_pin.sym} 820 5990 0 0 {name=l201 lab=VUP}
C {lab_pin.sym} 820 5960 0 0 {name=l202 lab=VDD}
T {VUP inverter PMOS: minimum} 860 5920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6180 0 0 {name=MNW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 6150 0 0 {name=l203 lab=VUP}
C {lab_pin.sym} 80 6180 0 0 {name=l204 lab=VUPB}
C {lab_pin.sym} 120 6210 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 120 6180 0 0 {name=l206 lab=VSS}
T {VUP inverter NMOS: minimum} 160 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 6180 0 0 {name=CW1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 800 6150 0 0 {name=l207 lab=S1}
C {lab_pin.sym} 800 6210 0 0 {name=l208 lab=VSS}
T {wire load S1: ~10 um} 860 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 6400 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 100 6370 0 0 {name=l209 lab=S4}
C {lab_pin.sym} 100 6430 0 0 {name=l210 lab=VSS}
T {wire load on S4: ~30 um} 160 6360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 6400 0 0 {name=CW5
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 800 6370 0 0 {name=l211 lab=S5}
C {lab_pin.sym} 800 6430 0 0 {name=l212 lab=VSS}
T {wire load on the last stage input: ~60 um across its fingers} 860 6360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 6620 0 0 {name=CWO
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 100 6590 0 0 {name=l213 lab=OUT}
C {lab_pin.sym} 100 6650 0 0 {name=l214 lab=VSS}
T {wire load OUT: ~200 um route to the switch gate} 160 6580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 6620 0 0 {name=MPPB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 6590 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 780 6620 0 0 {name=l216 lab=PON}
C {lab_pin.sym} 820 6650 0 0 {name=l217 lab=PONB}
C {lab_pin.sym} 820 6620 0 0 {name=l218 lab=VDD}
T {PONB inverter PMOS: minimum; PONB is high in OFF and after a stop, when PON (buf_en) is low} 860 6580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6840 0 0 {name=MNPB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 6810 0 0 {name=l219 lab=PONB}
C {lab_pin.sym} 80 6840 0 0 {name=l220 lab=PON}
C {lab_pin.sym} 120 6870 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 120 6840 0 0 {name=l222 lab=VSS}
T {PONB inverter NMOS: minimum} 160 6800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6840 0 0 {name=MNXC
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 6810 0 0 {name=l223 lab=X}
C {lab_pin.sym} 780 6840 0 0 {name=l224 lab=ENCB}
C {lab_pin.sym} 820 6870 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 820 6840 0 0 {name=l226 lab=VSS}
T {X held at VSS while the chain is parked (OFF, FAST, after a stop): MN2S off, so the preset sets VC} 860 6800 0 0 0.2 0.2 {}
T {at a re-enable as at the first; L 1 um so it pulls X slower than MNXV merges X and VC} 860 6818 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 7060 0 0 {name=MNXV1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 7030 0 0 {name=l227 lab=X}
C {lab_pin.sym} 80 7060 0 0 {name=l228 lab=ENCB}
C {lab_pin.sym} 120 7090 0 0 {name=l229 lab=NXV}
C {lab_pin.sym} 120 7060 0 0 {name=l230 lab=VSS}
T {X tied to VC while the chain is parked and PON is low (after a stop, OFF): the pair across CC moves as} 160 7020 0 0 0.2 0.2 {}
T {one node, so neither is kicked past VSS when MNXC pulls it down (X alone: VC -0.28 V; VC alone: X -0.27 V)} 160 7038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 7060 0 0 {name=MNXV2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 7030 0 0 {name=l231 lab=NXV}
C {lab_pin.sym} 780 7060 0 0 {name=l232 lab=PONB}
C {lab_pin.sym} 820 7090 0 0 {name=l233 lab=VC}
C {lab_pin.sym} 820 7060 0 0 {name=l234 lab=VSS}
T {second switch, gate PONB: open through FAST, where the preset lifts VC to VPRE and MNXC holds X} 860 7020 0 0 0.2 0.2 {}
