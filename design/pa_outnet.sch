v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_outnet: tank, DC feed, series caps and lumped lattice balun; coils are design/coil.spice models (off-core)} -300 -460 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=DP}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=DN}
C {opin.sym} -300 -320 0 0 {name=p5 lab=RFO}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=DP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=DN}
T {C0 0.1 pF (8x8 um): trim only. The 7.5 mm hv drains give ~3.8 pF a side, more than the finite-feed Class-E allows at} -100 50 0 0 0.17 0.17 {}
T {this R (B = wCR = 0.685: 1.9 pF at 24 ohm), so L0 absorbs the excess; no extra C0 helps (pa bench).} -100 66 0 0 0.17 0.17 {}
C {coil.sym} 0 200 0 0 {name=L0P L=0.78n Q=16 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=DP}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=CT}
C {coil.sym} 200 200 0 0 {name=L0N L=0.78n Q=16 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l5 lab=DN}
C {lab_pin.sym} 200 230 0 0 {name=l6 lab=CT}
T {L0 1.56 nH (2 x 0.78 nH, Q 16): per side 0.78 nH resonates 5.6 pF at 2.4 GHz, the extracted drain's excess C over the load branch} -100 250 0 0 0.17 0.17 {}
T {(1.6 pF more a drain than the schematic). Less L0 rings the off drain down sooner before turn-on (ff) but adds to the current of the} -100 266 0 0 0.17 0.17 {}
T {current-limited stack (ss). pa, extracted core, MN6/MN5 220/56 um, R 32..34: 0.65 / 0.75 / 0.78 / 0.8 / 0.85 nH: ss_hot 22.4 / 25.6 / 25.9 / 25.9 / 25.5 %, ff_hot 29.4 / 27.4 / 26.3 / 25.6 / 25.0 %.} -100 282 0 0 0.17 0.17 {}
C {coil.sym} 400 200 0 0 {name=LCH L=0.2n Q=30 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 400 230 0 0 {name=l8 lab=CT}
T {Lch 0.2 nH (Q 30): feeds VDD to CT. CT is a differential virtual ground; Lch shapes the even (common-mode) harmonics and,} -100 306 0 0 0.17 0.17 {}
T {at 57 % duty, the current ramp while both switches are on. Searched 0.2..2 nH: 0.2..0.3 nH best (0.6 nH: 1 point less PAE at tt); 0.4 nH the same at ss_hot, 45 %.} -100 322 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CSP
model=cap_cmim
w=66e-6
l=66e-6
m=3
spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=DP}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CSN
model=cap_cmim
w=66e-6
l=66e-6
m=3
spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l11 lab=DN}
C {lab_pin.sym} 200 430 0 0 {name=l12 lab=BN}
T {Cs 19.6 pF each (3 x 66 um square): DC block, -j3.4 ohm at f0 against the 33 ohm load. The finite-feed Class-E at q = 1.41} -100 450 0 0 0.17 0.17 {}
T {wants a resistive load; pa bench: 15..30 pF best; 8 pF (-j8.3 ohm) 2 points of PAE lower at tt, the same at ss_hot.} -100 466 0 0 0.17 0.17 {}
C {coil.sym} 0 600 0 0 {name=LA L=3.810n Q=16 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l13 lab=BP}
C {lab_pin.sym} 0 630 0 0 {name=l14 lab=RFO}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CA
model=cap_cmim
w=27.77e-6
l=27.77e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l15 lab=BN}
C {lab_pin.sym} 200 630 0 0 {name=l16 lab=RFO}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CB
model=cap_cmim
w=27.77e-6
l=27.77e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l17 lab=BP}
C {lab_pin.sym} 400 630 0 0 {name=l18 lab=VSS}
C {coil.sym} 600 600 0 0 {name=LB L=3.810n Q=16 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l19 lab=BN}
C {lab_pin.sym} 600 630 0 0 {name=l20 lab=VSS}
T {Lattice balun, R = 33 ohm per side (66 ohm differential into 50 ohm): L = sqrt(100R)/(2 pi f) = 57.4/15.08e9 = 3.81 nH,} -100 650 0 0 0.17 0.17 {}
T {C = 1/(2 pi f sqrt(100R)) = 1.154 pF (27.8 um square cap_cmim). R from the power budget: the finite-feed formula R = 1.365 VDD^2/P} -100 666 0 0 0.17 0.17 {}
T {gives 97 ohm for 14 mW a side at 1.0 V, but it assumes a 3.5 VDD swing; the current-limited stack swings the drain to 1.7..2.5 V} -100 682 0 0 0.17 0.17 {}
T {peak (fundamental ~0.7 V at ss_hot), so R = V1^2/(2P) ~ 18..25 ohm at 56 % duty; at 45 % duty on the extracted core R sets ff_hot's PAE:} -100 698 0 0 0.17 0.17 {}
T {MN6 100 um, L0 0.85 nH, R 30 / 34 / 42 ohm: ff_hot 25.9 / 24.6 / 22.3 %, ss_hot 24.4 / 24.8 / 24.7 %; at L0 0.78 nH 33 ohm holds both.} -100 714 0 0 0.17 0.17 {}
T {Kept, with pa_drv MN6/MN5 220/100 um: pa, extracted core, five corners: 12.44 (ss_hot) .. 15.57 dBm, PAE 25.8 (ss_hot) .. 30.7 %.} -100 730 0 0 0.17 0.17 {}
T {(pa_cgbias without its wiring resistance; with Magic's rc extraction of it ss_hot gives 12.2 dBm, 24.9 %: layout-pa_cgbias-extraction-in-classe_pa.md)} -100 746 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CD1
model=cap_cmim
w=75e-6
l=75e-6
m=33
spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1800 230 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CD2
model=cap_cmim
w=75e-6
l=75e-6
m=27
spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2000 230 0 0 {name=l24 lab=DMP}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RD
w=20u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=10
}
C {lab_pin.sym} 2000 370 0 0 {name=l25 lab=DMP}
C {lab_pin.sym} 2000 430 0 0 {name=l26 lab=VSS}
T {VDD decap 516 pF (R5): CD1 33 x 8.6 pF = 284 pF direct, CD2 27 x 8.6 pF = 232 pF through RD.} 1700 460 0 0 0.17 0.17 {}
T {RD 1.0 ohm (rppd 20 x 0.5 um = 10 ohm, m=10) ~ Z0 = sqrt(0.5 nH / 516 pF) = 0.98 ohm of the bond wire: damps its 310 MHz ring.} 1700 476 0 0 0.17 0.17 {}
