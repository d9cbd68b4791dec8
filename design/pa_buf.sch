v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_buf: AC-coupled self-biased lv inverter with header power-down (R9); no footer (R14).} -400 -400 0 0 0.3 0.3 {}
T {IN->OUT inverting. EN high = on. Self-bias holds mean(OUT) at the trip (duty ~50 %). EN falling: ~40 ns RC delay (RD, CD), so pa_drv ramps down first (R5);} -400 -370 0 0 0.3 0.3 {}
T {then the header opens and OUT is clamped to VSS. G has no clamp: MP1 bulk is on VP.} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -270 0 0 {name=p900 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p901 lab=VSS}
C {ipin.sym} -400 -230 0 0 {name=p902 lab=IN}
C {opin.sym} -400 -210 0 0 {name=p903 lab=OUT}
C {ipin.sym} -400 -190 0 0 {name=p904 lab=EN}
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
T {RFB x (CC+CG) ~ 11 ns; in power-down it also pulls G to OUT (held at VSS); G's only DC path} 860 -222 0 0 0.2 0.2 {}
T {no duty offset resistor: a 10x RFB rppd from VP to G (to aim the switch duty at 45 %) pushed the chain off} 100 -20 0 0 0.2 0.2 {}
T {its balance point at ss_cold and lost carrier pulses (notes/pa_drv-ss-cold-duty-balance.md)} 100 -2 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 820 20 0 0 {name=l10 lab=VP}
T {inverter PMOS: 3x MN1: OUT must rise fast at ss_cold (+/-0.2 V carrier, little overdrive).} 860 -20 0 0 0.2 0.2 {}
T {Bulk on its switched source VP: in power-down the well falls with VP, so the carrier on G} 860 -2 0 0 0.2 0.2 {}
T {cannot put VDD plus the G undershoot across gate-bulk (pa_buf-mp1-gate-bulk-at-power-down.md)} 860 16 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 120 270 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 120 240 0 0 {name=l14 lab=VSS}
T {inverter NMOS: drives the NAND input (~30 fF) with ~100 ps edges at ss_cold;} 160 200 0 0 0.2 0.2 {}
T {larger buys little, its own drain cap then dominates} 160 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=MPH
l=0.4u
w=1800u
ng=180
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 210 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 780 240 0 0 {name=l16 lab=ENB}
C {lab_pin.sym} 820 270 0 0 {name=l17 lab=VP}
C {lab_pin.sym} 820 240 0 0 {name=l18 lab=VDD}
T {hv header (R9): an lv header leaked 0.45 uA at ff 85 C, hv leaks ~16 pA/um (1800 um: ~30 nA);} 860 200 0 0 0.2 0.2 {}
T {1800 um: 600 um let VP ripple 60 mV per carrier cycle at ss_cold, moving the trip point} 860 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=MNPD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 780 460 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 820 490 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 820 460 0 0 {name=l26 lab=VSS}
T {off-state clamp: holds OUT (and G through RFB) at VSS} 860 420 0 0 0.2 0.2 {}
T {so the driver input is static; minimum size, off when enabled} 860 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=MPA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 650 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 80 680 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 120 710 0 0 {name=l29 lab=EDR}
C {lab_pin.sym} 120 680 0 0 {name=l30 lab=VDD}
T {delay stage PMOS: at EN falling charges CD through RD; small, RD sets the current} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 680 0 0 {name=RD
w=0.5e-6
l=52e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 650 0 0 {name=l31 lab=EDR}
C {lab_pin.sym} 800 710 0 0 {name=l32 lab=ED}
T {power-down delay (R5): ~27 kohm with CD, ED crosses the trip ~40 ns after EN falls, so the} 860 640 0 0 0.2 0.2 {}
T {buffer keeps feeding pa_drv through its soft stop (10 to 25 ns); same rppd/cmim as the drv ramp} 860 658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MNA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 870 0 0 {name=l33 lab=ED}
C {lab_pin.sym} 80 900 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 120 930 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 120 900 0 0 {name=l36 lab=VSS}
T {delay stage NMOS: discharges CD at once at EN rising, so start-up is not delayed} 160 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CD
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l37 lab=ED}
C {lab_pin.sym} 800 930 0 0 {name=l38 lab=VSS}
T {delay cap ~2 pF with RD (tau ~55 ns); no DC path} 860 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1120 0 0 {name=MPB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1090 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 80 1120 0 0 {name=l40 lab=ED}
C {lab_pin.sym} 120 1150 0 0 {name=l41 lab=X}
C {lab_pin.sym} 120 1120 0 0 {name=l42 lab=VDD}
T {squaring inverter on the slow ED, PMOS} 160 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MNB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1090 0 0 {name=l43 lab=X}
C {lab_pin.sym} 780 1120 0 0 {name=l44 lab=ED}
C {lab_pin.sym} 820 1150 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 820 1120 0 0 {name=l46 lab=VSS}
T {squaring inverter NMOS: minimum; only MPE/MNE gates (20 um) to drive} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1340 0 0 {name=MPE
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1310 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 80 1340 0 0 {name=l48 lab=X}
C {lab_pin.sym} 120 1370 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 120 1340 0 0 {name=l50 lab=VDD}
T {ENB inverter (R7) PMOS: turns the header off and MNPD on; 12 um: ~2 pF of hv gate in ~2 ns} 160 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1340 0 0 {name=MNE
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1310 0 0 {name=l51 lab=ENB}
C {lab_pin.sym} 780 1340 0 0 {name=l52 lab=X}
C {lab_pin.sym} 820 1370 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 820 1340 0 0 {name=l54 lab=VSS}
T {ENB inverter NMOS: turns the header on; 8 um for the 1800 um header gate (~2 pF) in ~1 ns} 860 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1780 0 0 {name=CWO
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 100 1750 0 0 {name=l63 lab=OUT}
C {lab_pin.sym} 100 1810 0 0 {name=l64 lab=VSS}
T {wire load on OUT: assumed ~50 um route to the driver input} 160 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1780 0 0 {name=CWG
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 800 1750 0 0 {name=l65 lab=G}
C {lab_pin.sym} 800 1810 0 0 {name=l66 lab=VSS}
T {wire load on G: assumed ~20 um of gate wiring} 860 1740 0 0 0.2 0.2 {}
