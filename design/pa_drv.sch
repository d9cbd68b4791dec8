v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_drv: tapered lv chain NAND(IN,ENC) + 5 inverters (P/N 2 inside). IN->OUT non-inverting. Soft start and stop (R5).} -400 -400 0 0 0.3 0.3 {}
T {PON (buf_en) rises: MPH powers stages 1-5, S1 held high. EN rises: HG falls through RS; ENC rises early (trip high); MPO on its Miller plateau ramps VDDO.} -400 -370 0 0 0.3 0.3 {}
T {EN falls: HG climbs to the plateau, VDDO ramps down while the chain still switches, then ENC falls: static, OUT low (R8); MPH opens, MNDO empties VDDO.} -400 -340 0 0 0.3 0.3 {}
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
T {local ENB inverter NMOS: at EN rising pulls RS low; far stronger than RS} 860 -240 0 0 0.2 0.2 {}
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
T {while VDDO ramps at I/CM, 10 to 20 ns each way; 2 um wide for ~0.4 mA} 160 -2 0 0 0.2 0.2 {}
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
T {soft header of the last stage (rail VDDO), gate HG: hv for leakage (~16 pA/um at ff 85 C);} 160 200 0 0 0.2 0.2 {}
T {5000 um: ~35 mV drop at tt (8000 um bought 0.04 dB, cost more gate to slew)} 160 218 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=MPD1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 650 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 80 680 0 0 {name=l28 lab=PON}
C {lab_pin.sym} 120 710 0 0 {name=l29 lab=HN}
C {lab_pin.sym} 120 680 0 0 {name=l30 lab=VDD}
T {NOR(PON, ENC) PMOS on PON, rail side, 4 um: HOFF high (MPH off) only when both are low,} 160 640 0 0 0.2 0.2 {}
T {so stages 1 to 5 are powered from PON rising (FAST, before EN) until ENC falls (R15)} 160 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 680 0 0 {name=MPD2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 650 0 0 {name=l31 lab=HN}
C {lab_pin.sym} 780 680 0 0 {name=l32 lab=ENC}
C {lab_pin.sym} 820 710 0 0 {name=l33 lab=HOFF}
C {lab_pin.sym} 820 680 0 0 {name=l34 lab=VDD}
T {NOR PMOS on ENC, output side: 4 um, its Cgd couples HOFF into ENC (8 um: S1-ENC 1.325 V at ff_hot); ~6 pF in ~10 ns, speed not needed} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MND1
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 870 0 0 {name=l35 lab=HOFF}
C {lab_pin.sym} 80 900 0 0 {name=l36 lab=PON}
C {lab_pin.sym} 120 930 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 120 900 0 0 {name=l38 lab=VSS}
T {NOR NMOS on PON: MPH (~6 pF of hv gate, 12 um) holds VDDV at VDD through FAST, before the NAND is enabled} 160 860 0 0 0.2 0.2 {}
T {(NAND enabled on an unpowered VDDV: S1 kicked to -0.24 V by IN, 1.34 V to the PMOS bulks at ff_hot)} 160 878 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MND2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 0 {name=l39 lab=HOFF}
C {lab_pin.sym} 780 900 0 0 {name=l40 lab=ENC}
C {lab_pin.sym} 820 930 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l42 lab=VSS}
T {NOR NMOS on ENC: keeps MPH on after EN falls, through the soft stop} 860 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1120 0 0 {name=MPH
l=0.4u
w=6000u
ng=600
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1090 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 80 1120 0 0 {name=l44 lab=HOFF}
C {lab_pin.sym} 120 1150 0 0 {name=l45 lab=VDDV}
C {lab_pin.sym} 120 1120 0 0 {name=l46 lab=VDD}
T {hard header of stages 1 to 5 (rail VDDV): hv for leakage (6000 um: ~0.1 uA at ff 85 C); on at full drive while the chain} 160 1080 0 0 0.2 0.2 {}
T {runs, so the duty does not move during the ramps; 6000 um: 2000 um dropped 40 to 70 mV at ss_cold, 1.0 V} 160 1098 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1120 0 0 {name=CV
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l47 lab=VDDV}
C {lab_pin.sym} 800 1150 0 0 {name=l48 lab=VSS}
T {VDDV decap 75x75 um (~8 pF): edge charge of stages 1 to 5} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1340 0 0 {name=MN1I
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1310 0 0 {name=l49 lab=S1}
C {lab_pin.sym} 80 1340 0 0 {name=l50 lab=IN}
C {lab_pin.sym} 120 1370 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 120 1340 0 0 {name=l52 lab=VSS}
T {NAND NMOS on IN, output side: series pair ~2x the stage-2 NMOS share;} 160 1300 0 0 0.2 0.2 {}
T {sets the input capacitance seen by pa_buf} 160 1318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1340 0 0 {name=MN1E
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1310 0 0 {name=l53 lab=N1}
C {lab_pin.sym} 780 1340 0 0 {name=l54 lab=ENC}
C {lab_pin.sym} 820 1370 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 1340 0 0 {name=l56 lab=VSS}
T {NAND NMOS on ENC (R8: the enable gates the first stage), rail side: as MN1I} 860 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1560 0 0 {name=MP1I
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1530 0 0 {name=l57 lab=VDDV}
C {lab_pin.sym} 80 1560 0 0 {name=l58 lab=IN}
C {lab_pin.sym} 120 1590 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 120 1560 0 0 {name=l60 lab=VDD}
T {NAND PMOS on IN: 3x the series pair (4 um equivalent), the P/N ratio of pa_buf,} 160 1520 0 0 0.2 0.2 {}
T {so the NAND trip tracks the buffer trip over corners} 160 1538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=MP1E
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1530 0 0 {name=l61 lab=VDDV}
C {lab_pin.sym} 780 1560 0 0 {name=l62 lab=ENC}
C {lab_pin.sym} 820 1590 0 0 {name=l63 lab=S1}
C {lab_pin.sym} 820 1560 0 0 {name=l64 lab=VDD}
T {NAND PMOS on ENC: holds S1 high while disabled and the rail is up; 2 um so the toggling IN can't pump S1 in FAST} 860 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1780 0 0 {name=MP2
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1750 0 0 {name=l65 lab=VDDV}
C {lab_pin.sym} 80 1780 0 0 {name=l66 lab=S1}
C {lab_pin.sym} 120 1810 0 0 {name=l67 lab=S2}
C {lab_pin.sym} 120 1780 0 0 {name=l68 lab=VDD}
T {stage 2 PMOS: 2x MN2: P/N 2 in stages 2 to 5 (fastest edges per input cap); with P/N 3 the chain lost} 160 1740 0 0 0.2 0.2 {}
T {pulses below ~0.97 V at ss_cold (notes/pa_drv-ss-cold-duty-balance.md)} 160 1758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1780 0 0 {name=MN2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1750 0 0 {name=l69 lab=S2}
C {lab_pin.sym} 780 1780 0 0 {name=l70 lab=S1}
C {lab_pin.sym} 820 1810 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 820 1780 0 0 {name=l72 lab=VSS}
T {stage 2 NMOS: taper ~2.3 to the next stage (~4 gave 100 to 200 ps edges)} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2000 0 0 {name=MP3
l=0.13u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1970 0 0 {name=l73 lab=VDDV}
C {lab_pin.sym} 80 2000 0 0 {name=l74 lab=S2}
C {lab_pin.sym} 120 2030 0 0 {name=l75 lab=S3}
C {lab_pin.sym} 120 2000 0 0 {name=l76 lab=VDD}
T {stage 3 PMOS: 2x MN3 (P/N 2, as stage 2)} 160 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MN3
l=0.13u
w=14u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1970 0 0 {name=l77 lab=S3}
C {lab_pin.sym} 780 2000 0 0 {name=l78 lab=S2}
C {lab_pin.sym} 820 2030 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 2000 0 0 {name=l80 lab=VSS}
T {stage 3 NMOS: taper ~2.3 to the next stage} 860 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2220 0 0 {name=MP4
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2190 0 0 {name=l81 lab=VDDV}
C {lab_pin.sym} 80 2220 0 0 {name=l82 lab=S3}
C {lab_pin.sym} 120 2250 0 0 {name=l83 lab=S4}
C {lab_pin.sym} 120 2220 0 0 {name=l84 lab=VDD}
T {stage 4 PMOS: 2x MN4 (P/N 2, as stage 2)} 160 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2220 0 0 {name=MN4
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2190 0 0 {name=l85 lab=S4}
C {lab_pin.sym} 780 2220 0 0 {name=l86 lab=S3}
C {lab_pin.sym} 820 2250 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 820 2220 0 0 {name=l88 lab=VSS}
T {stage 4 NMOS: taper ~2.2 to the next stage} 860 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2440 0 0 {name=MP5
l=0.13u
w=140u
ng=28
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2410 0 0 {name=l89 lab=VDDV}
C {lab_pin.sym} 80 2440 0 0 {name=l90 lab=S4}
C {lab_pin.sym} 120 2470 0 0 {name=l91 lab=S5}
C {lab_pin.sym} 120 2440 0 0 {name=l92 lab=VDD}
T {stage 5 PMOS: 2x MN5 (P/N 2): S5 falls fast (OUT rise)} 160 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2440 0 0 {name=MN5
l=0.13u
w=70u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2410 0 0 {name=l93 lab=S5}
C {lab_pin.sym} 780 2440 0 0 {name=l94 lab=S4}
C {lab_pin.sym} 820 2470 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 820 2440 0 0 {name=l96 lab=VSS}
T {stage 5 NMOS: taper ~1.9 to the last stage (400 um of gate)} 860 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2660 0 0 {name=MP6
l=0.13u
w=300u
ng=60
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2630 0 0 {name=l97 lab=VDDO}
C {lab_pin.sym} 80 2660 0 0 {name=l98 lab=S5}
C {lab_pin.sym} 120 2690 0 0 {name=l99 lab=OUT}
C {lab_pin.sym} 120 2660 0 0 {name=l100 lab=VDD}
T {last stage PMOS on the soft rail VDDO: ~3x MN6 for equal edges; swing follows VDDO} 160 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2660 0 0 {name=MN6
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2630 0 0 {name=l101 lab=OUT}
C {lab_pin.sym} 780 2660 0 0 {name=l102 lab=S5}
C {lab_pin.sym} 820 2690 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 820 2660 0 0 {name=l104 lab=VSS}
T {last stage NMOS: 100 um on the 1.2 mm switch (taper ~1/4 of its gate C). pa tt: 1.7x wider 14.88 dBm 25.4 % 27.5 mW,} 860 2620 0 0 0.2 0.2 {}
T {as before 14.98 / 25.9 / 21.3, this 14.93 / 26.3 / 19.3, and +0.6 dB at ss_cold (notes/pa_drv-last-stage-scaling.md)} 860 2638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2880 0 0 {name=MNDO
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 2850 0 0 {name=l105 lab=VDDO}
C {lab_pin.sym} 80 2880 0 0 {name=l106 lab=HOFF}
C {lab_pin.sym} 120 2910 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 120 2880 0 0 {name=l108 lab=VSS}
T {VDDO discharge while off: without it VDDO kept ~0.7 V after a stop and a re-enable started the} 160 2840 0 0 0.2 0.2 {}
T {switch at that swing in one step (vdd_int 0.94 to 1.26 V at ff_hot); 8 um: 25 pF in ~10 ns} 160 2858 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2880 0 0 {name=MNK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2850 0 0 {name=l109 lab=OUT}
C {lab_pin.sym} 780 2880 0 0 {name=l110 lab=HG}
C {lab_pin.sym} 820 2910 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 820 2880 0 0 {name=l112 lab=VSS}
T {keeper (R8): holds OUT low while VDDO is down (gate HG high); off when enabled;} 860 2840 0 0 0.2 0.2 {}
T {2 um, so it hardly loads the last stage during the soft stop} 860 2858 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 3100 0 0 {name=CW1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 100 3070 0 0 {name=l113 lab=S1}
C {lab_pin.sym} 100 3130 0 0 {name=l114 lab=VSS}
T {wire load S1: ~10 um} 160 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3100 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 800 3070 0 0 {name=l115 lab=S4}
C {lab_pin.sym} 800 3130 0 0 {name=l116 lab=VSS}
T {wire load on S4: ~30 um} 860 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 3320 0 0 {name=CW5
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 100 3290 0 0 {name=l117 lab=S5}
C {lab_pin.sym} 100 3350 0 0 {name=l118 lab=VSS}
T {wire load on the last stage input: ~60 um across its fingers} 160 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3320 0 0 {name=CWO
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 800 3290 0 0 {name=l119 lab=OUT}
C {lab_pin.sym} 800 3350 0 0 {name=l120 lab=VSS}
T {wire load OUT: ~200 um route to the switch gate} 860 3280 0 0 0.2 0.2 {}
