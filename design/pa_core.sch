v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_core: differential cascode Class-E switch stack (one side per column). Sizes from the pa bench runs in notes/pa_core-*.md} -300 -420 0 0 0.3 0.3 {}
C {iopin.sym} -300 -380 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=GP}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=GN}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=DP}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=DN}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=VCG}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=VBB}
T {VDD: no device here; it is the tie of the deep n-well ring around the CG p-well (layout), kept as a port so the
extracted cell and this schematic have the same pins for LVS} -240 -388 0 0 0.17 0.17 {}
T {VBB: bulk of M3/M4, the isolated p-well (set by pa_cgbias: 0.45 VDD while on, VSS in power-down)} -240 -248 0 0 0.17 0.17 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3
l=0.45u
w=96u
ng=32
m=78
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VBB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M4
l=0.45u
w=96u
ng=32
m=78
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 0 {name=l5 lab=DN}
C {lab_pin.sym} 1080 0 0 0 {name=l6 lab=VCG}
C {lab_pin.sym} 1120 30 0 0 {name=l7 lab=SN}
C {lab_pin.sym} 1120 0 0 0 {name=l8 lab=VBB}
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
T {M3/M4 CG sg13_hv_nmos 7.49 mm each (m=78 x 96 um, ng=32, 3.0 um fingers), L 0.45 um, bulk on VBB (isolated p-well):} 60 -90 0 0 0.17 0.17 {}
T {VBB 0.45 VDD forward-biases the well (stack 7.3 -> 10.2 mA per mm of CG at ss_hot, Vd 0.3 V, CS 0.8 mm, DC), so less width and drain C} 60 -74 0 0 0.17 0.17 {}
T {carry the current. pa bench searches (network retuned each time, real driver at 55 to 57 % duty, ss_hot / ff_hot / tt) over 5.3 to 12.5 mm:} 60 -58 0 0 0.17 0.17 {}
T {6 to 7.5 mm best on the worst corner (ss_hot PAE 27.3 % at 7.5 mm, 26.6 % at 11 mm; first cut 12 mm, no bias: 23.1 %); 6.7 mm: 13.4 dBm at ss_hot.} 60 -42 0 0 0.17 0.17 {}
T {3.0 um fingers as before (most ss current). Copies of ~100 um, not one ng=2240 instance: the kit's PSP card adds rgo=35 ohm per} 60 -26 0 0 0.17 0.17 {}
T {instance (pa_core-cg-gate-resistance.md); m=78 gives 0.45 ohm. Drain C with the gate on VCG about 0.5 pF/mm; Cgd 2.41 pF at ff (VBB 0.5 V).} 60 -10 0 0 0.17 0.17 {}
T {DC bulk current in the pa bench: -3 to +3 uA (junction forward current against impact ionisation); AC up to +-6 mA peak (drain-well C).} 60 6 0 0 0.17 0.17 {}
T {Kept at 7.49 mm on the extracted core (layout/pa_core_pex.py, 1.6 pF more a drain, mostly inside the units): 6.7 mm (m=70, L0 0.9 nH) gave 24.5 % against 24.9 % (L0 0.85 nH), ss_hot, R 24 ohm, 56 % duty.} 60 22 0 0 0.17 0.17 {}
T {M1/M2 CS sg13_lv_nmos 1.2 mm each (ng=240, 5 um fingers), L 0.13 um: 0.63 ohm. Its drop degenerates the CG. Chosen with the real driver} 60 250 0 0 0.17 0.17 {}
T {(R20). tt, 8.6 mm CG, first-cut network: PAE 29.6 / 30.2 / 29.9 % and gate 0.94 / 1.24 / 1.82 pC per rising edge at 0.6 / 0.8 / 1.2 mm.} 60 266 0 0 0.17 0.17 {}
T {ss_hot (worst corner), 6.7 mm CG: 27.3 % at 1.2 mm, 25.9 % at 0.8 mm; 1.6 mm 25.8 % (26.2 % at 1.2 mm, same network). The last stage of the driver} 60 282 0 0 0.17 0.17 {}
T {is to be scaled to 1.5 / 1.8 / 2.1 pC an edge (ss_hot / tt / ff_hot): its present edges on this gate are 70 to 110 ps (10-90 %), and 45 % duty} 60 298 0 0 0.17 0.17 {}
T {on such edges loses 1.7 dB at ss_hot (notes/pa_core-duty-and-edges.md).} 60 314 0 0 0.17 0.17 {}
T {No wire loads here: the drawn core (layout/draw.tcl) is extracted; the drain and gate buses to the outnet and the} -420 560 0 0 0.17 0.17 {}
T {drivers are pa_ana wiring, estimated in design/pa_top.spice. Device junctions come from w, ng in the kit subcircuit.} -420 576 0 0 0.17 0.17 {}
