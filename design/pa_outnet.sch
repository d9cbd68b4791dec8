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
T {C0 0.1 pF (8x8 um): trim only. The 12 mm hv drains already give ~5 pF a side against the 0.83 pF a} -100 50 0 0 0.17 0.17 {}
T {finite-feed Class-E allows at 55 ohm (B = wCR = 0.685), so L0 absorbs the excess; no extra C0 helps (pa bench).} -100 66 0 0 0.17 0.17 {}
C {coil.sym} 0 200 0 0 {name=L0P L=0.725n Q=16 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=DP}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=CT}
C {coil.sym} 200 200 0 0 {name=L0N L=0.725n Q=16 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l5 lab=DN}
C {lab_pin.sym} 200 230 0 0 {name=l6 lab=CT}
T {L0 1.45 nH (2 x 0.725 nH, Q 16): per side 0.725 nH resonates ~6 pF at 2.4 GHz = hv drain ~5 pF + the Cs/balun} -100 250 0 0 0.17 0.17 {}
T {branch (sub-optimum Class-E: L0 absorbs the excess drain C); from searches over 0.6..6 nH at tt and ss_cold.} -100 266 0 0 0.17 0.17 {}
C {coil.sym} 400 200 0 0 {name=LCH L=0.6n Q=30 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 400 230 0 0 {name=l8 lab=CT}
T {Lch 0.6 nH (Q 30): feeds VDD to CT; at kdc=1 its 0.3 ohm costs ~22 mV at 72 mA, so it is kept small;} -100 290 0 0 0.17 0.17 {}
T {CT is a differential virtual ground; Lch only shapes the even (common-mode) harmonics. 0.3..5 nH swept: 5 nH -1.4 dB.} -100 306 0 0 0.17 0.17 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CSP
model=cap_cmim
w=51.6e-6
l=51.6e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=DP}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CSN
model=cap_cmim
w=51.6e-6
l=51.6e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l11 lab=DN}
C {lab_pin.sym} 200 430 0 0 {name=l12 lab=BN}
T {Cs 8 pF each (2 x 51.6 um square): DC block, -j8.3 ohm at f0 against the 32 ohm load; 3..40 pF searched.} -100 450 0 0 0.17 0.17 {}
C {coil.sym} 0 600 0 0 {name=LA L=3.75n Q=16 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l13 lab=BP}
C {lab_pin.sym} 0 630 0 0 {name=l14 lab=RFO}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CA
model=cap_cmim
w=27.9e-6
l=27.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l15 lab=BN}
C {lab_pin.sym} 200 630 0 0 {name=l16 lab=RFO}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CB
model=cap_cmim
w=27.9e-6
l=27.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l17 lab=BP}
C {lab_pin.sym} 400 630 0 0 {name=l18 lab=VSS}
C {coil.sym} 600 600 0 0 {name=LB L=3.75n Q=16 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l19 lab=BN}
C {lab_pin.sym} 600 630 0 0 {name=l20 lab=VSS}
T {Lattice balun, R = 32 ohm per side (64 ohm differential into 50 ohm): L = sqrt(100R)/(2 pi f) = 56.6/15.08e9 = 3.75 nH,} -100 650 0 0 0.17 0.17 {}
T {C = 1/(2 pi f sqrt(100R)) = 1.17 pF (27.9 um square cap_cmim). R is below the architecture's 55 ohm: the hv switch at} -100 666 0 0 0.17 0.17 {}
T {VCG ~ VDD is current-limited (not a Class-E switch), so the drain swings only ~2 V peak and power comes from current;} -100 682 0 0 0.17 0.17 {}
T {pa bench search of R 8..60 ohm on the worse of tt and ss_cold: 32..42 ohm best (55 ohm at tt: 11.5..12 dBm).} -100 698 0 0 0.17 0.17 {}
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
