v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_buf: AC-coupled self-biased lv inverter with header/footer power-down (R9).} -400 -400 0 0 0.3 0.3 {}
T {IN->OUT inverting. EN high = on; off: stack open, OUT and G held at VSS.} -400 -370 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p900 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p901 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p902 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p903 lab=OUT}
C {ipin.sym} -400 -220 0 0 {name=p904 lab=EN}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=CC
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 100 -170 0 0 {name=l2 lab=G}
T {coupling cap, 20x20 um (~600 fF): ~7x the G-node cap so the carrier reaches G} 160 -240 0 0 0.2 0.2 {}
T {with ~15 % loss (216 fF lost 30 % and failed at ss_cold); with RFB sets start-up} 160 -222 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RFB
w=0.5e-6
l=30e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -230 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 800 -170 0 0 {name=l4 lab=G}
T {self-bias feedback OUT->G, ~15.6 kohm: holds G at the trip point;} 860 -240 0 0 0.2 0.2 {}
T {RFB x (CC+CG) ~ 11 ns gives start-up of 13 to 24 ns over corners} 860 -222 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 20 0 0 {name=ROFF
w=0.5e-6
l=300e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -10 0 0 {name=l5 lab=VP}
C {lab_pin.sym} 100 50 0 0 {name=l6 lab=G}
T {duty offset VP->G, 10x RFB: pulls G above the trip point to shorten the high time;} 160 -20 0 0 0.2 0.2 {}
T {on the switched rail VP, so no DC path when off. Authority only ~3 points} 160 -2 0 0 0.2 0.2 {}
T {(30 ps carrier edges): the duty is ~56 % at tt, not 45 %} 160 16 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 20 0 0 {name=MP1
l=0.13u
w=72u
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -10 0 0 {name=l7 lab=VP}
C {lab_pin.sym} 780 20 0 0 {name=l8 lab=G}
C {lab_pin.sym} 820 50 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 820 20 0 0 {name=l10 lab=VDD}
T {inverter PMOS: 3x MN1: OUT must rise fast at ss_cold where the +/-0.2 V} 860 -20 0 0 0.2 0.2 {}
T {carrier gives little overdrive; 0.32 mW at tt, well under 1 mW} 860 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MN1
l=0.13u
w=24u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 210 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 80 240 0 0 {name=l12 lab=G}
C {lab_pin.sym} 120 270 0 0 {name=l13 lab=VN}
C {lab_pin.sym} 120 240 0 0 {name=l14 lab=VSS}
T {inverter NMOS: drives the NAND input (~30 fF) with ~100 ps edges at ss_cold;} 160 200 0 0 0.2 0.2 {}
T {larger buys little, its own drain cap then dominates} 160 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=MPH
l=0.4u
w=600u
ng=60
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 210 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 780 240 0 0 {name=l16 lab=ENB}
C {lab_pin.sym} 820 270 0 0 {name=l17 lab=VP}
C {lab_pin.sym} 820 240 0 0 {name=l18 lab=VDD}
T {hv header (R9): an lv header leaked 0.45 uA at ff 85 C, hv leaks ~16 pA/um;} 860 200 0 0 0.2 0.2 {}
T {wide so its drop at the ~0.3 mA mean current is < 20 mV at ss_cold} 860 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=MNF
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 430 0 0 {name=l19 lab=VN}
C {lab_pin.sym} 80 460 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 120 490 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 120 460 0 0 {name=l22 lab=VSS}
T {footer (R9): 2.5x MN1 so it adds little resistance; off in power-down} 160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=MNCL
l=0.13u
w=50u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l23 lab=G}
C {lab_pin.sym} 780 460 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 820 490 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 820 460 0 0 {name=l26 lab=VSS}
T {off-state gate clamp: ~15 ohm against CC (110 ohm at 2.4 GHz) cuts} 860 420 0 0 0.2 0.2 {}
T {the carrier at G from +/-0.21 V to about +/-0.08 V (30 um left +/-0.12 V), so MP1 gate-bulk stays < 1.2 V} 860 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=MNPD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 650 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 80 680 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 120 710 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 120 680 0 0 {name=l30 lab=VSS}
T {off-state clamp: holds OUT (and G through RFB) at VSS} 160 640 0 0 0.2 0.2 {}
T {so the driver input is static; minimum size, off when enabled} 160 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 680 0 0 {name=MPE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 650 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 780 680 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 820 710 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 820 680 0 0 {name=l34 lab=VDD}
T {local ENB inverter (R7) PMOS: turns the header off; speed not needed} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MNE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 870 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 80 900 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 120 930 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 120 900 0 0 {name=l38 lab=VSS}
T {local ENB inverter NMOS: pulls ENB low (hv header on, MNCL off; ~0.7 pF of gate) in ~2 ns} 160 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CWO
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 800 930 0 0 {name=l40 lab=VSS}
T {wire load on OUT: assumed ~50 um route to the driver input} 860 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1120 0 0 {name=CWG
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 100 1090 0 0 {name=l41 lab=G}
C {lab_pin.sym} 100 1150 0 0 {name=l42 lab=VSS}
T {wire load on G: assumed ~20 um of gate wiring} 160 1080 0 0 0.2 0.2 {}
