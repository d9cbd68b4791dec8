v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_core: differential cascode Class-E switch stack (one side per column). Sizes from the pa bench runs in notes/pa_core-*.md} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=GP}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=GN}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=DP}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=DN}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=VCG}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3
l=0.45u
w=96u
ng=32
m=125
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M4
l=0.45u
w=96u
ng=32
m=125
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 0 {name=l5 lab=DN}
C {lab_pin.sym} 1080 0 0 0 {name=l6 lab=VCG}
C {lab_pin.sym} 1120 30 0 0 {name=l7 lab=SN}
C {lab_pin.sym} 1120 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1
l=0.13u
w=1200u
ng=240
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=SP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M2
l=0.13u
w=1200u
ng=240
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 0 {name=l13 lab=SN}
C {lab_pin.sym} 1080 200 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 1120 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l16 lab=VSS}
T {M3/M4 CG sg13_hv_nmos 12 mm each (m=125 x 96 um, ng=32, 3.0 um fingers), L 0.45 um:} 60 -90 0 0 0.17 0.17 {}
T {hv saturates near 18 uA/um at Vgs ~ VDD (tt; stack DC sweep), so the ~150 mA switch peak needs >= 8 mm at tt;} 60 -74 0 0 0.17 0.17 {}
T {off-state drain C only ~0.4 pF/mm (AC, gate on VCG). pa bench search over 5..24 mm with L0 and R retuned, scored on} 60 -58 0 0 0.17 0.17 {}
T {the worse of tt and ss_cold: 11..13 mm best (ss_cold 11.2 dBm at 12 mm vs 10.2 at 10 mm with 22 ohm); wider adds C, no current.} 60 -42 0 0 0.17 0.17 {}
T {3.0 um fingers: most ss current in the kit model; ss_cold pout 11.2 / 12.2 / 11.8 / 11.1 dBm at 5 / 3 / 2 / 1 um fingers.} 60 -26 0 0 0.17 0.17 {}
T {Split in m=100 copies, not one ng=2000 instance: the kit's PSP card adds rgo=35 ohm of gate resistance per instance,} 60 -10 0 0 0.17 0.17 {}
T {which with ~20 pF of CG gate lagged the gate by ~0.5 ns (pa_core-cg-gate-resistance.md); m=125 gives 0.28 ohm.} 60 6 0 0 0.17 0.17 {}
T {Bulk on VSS: the kit has no isolated-well hv NMOS model (4-terminal PSP, bulk = p-substrate), so the source-tied} 60 22 0 0 0.17 0.17 {}
T {bulk of the plan is not simulated or drawn here. ss_cold: Vth 0.74 V, VCG 0.97 V, overdrive ~0.2 V (R1): current-limited.} 60 38 0 0 0.17 0.17 {}
T {M1/M2 CS sg13_lv_nmos 1.2 mm each (ng=240, 5 um fingers), L 0.13 um: 0.63 ohm. Its drop degenerates the CG} 60 250 0 0 0.17 0.17 {}
T {(overdrive only 0.2..0.4 V): at 0.8 mm the 12 mm stack saturated at 110 mA (tt) with 0.13 V on the CS. pa bench, ss_hot:} 60 266 0 0 0.17 0.17 {}
T {11.5 / 12.7 / 13.3 dBm at 0.8 / 1.2 / 1.6 mm; worst-corner PAE with an estimated chain (2 x gate C V^2 f) peaks at 1.2 mm.} 60 282 0 0 0.17 0.17 {}
T {Gate 1.1..1.9 pF a side (AC, Vgs 0..1.05 V); 1.74 pC per rising edge in the pa bench at tt (1.65 pF effective).} 60 298 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cpara.sym} -200 100 0 0 {name=CP1
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=l17 lab=DP}
C {lab_pin.sym} -200 130 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -140 100 0 0 {name=CP2
model=cparasitic
C=50f
spiceprefix=X}
C {lab_pin.sym} -140 70 0 0 {name=l19 lab=DN}
C {lab_pin.sym} -140 130 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 300 0 0 {name=CP3
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l21 lab=SP}
C {lab_pin.sym} -200 330 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -140 300 0 0 {name=CP4
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} -140 270 0 0 {name=l23 lab=SN}
C {lab_pin.sym} -140 330 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 480 0 0 {name=CP5
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} -200 450 0 0 {name=l25 lab=GP}
C {lab_pin.sym} -200 510 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -140 480 0 0 {name=CP6
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} -140 450 0 0 {name=l27 lab=GN}
C {lab_pin.sym} -140 510 0 0 {name=l28 lab=VSS}
T {Estimated wire loads (kit cparasitic): DP/DN 50 fF = ~300 um of wide top-metal drain bus to the outnet} -420 560 0 0 0.17 0.17 {}
T {at ~0.15 fF/um; SP/SN 20 fF = short strap between stacked CS and CG arrays; GP/GN 30 fF = ~200 um gate bus} -420 576 0 0 0.17 0.17 {}
T {from the last driver stage. Device junctions come from w, ng in the kit subcircuit (as=0 path).} -420 592 0 0 0.17 0.17 {}
