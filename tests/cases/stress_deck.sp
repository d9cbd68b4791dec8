stress test deck: a two-level hierarchy with one hv and two lv devices (read by tests/test_stress.py)
.subckt leaf a b c VSS
XM1 a b c VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XM2 c b a VSS
+ sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends leaf
.subckt mid p q VSS
x1 p q inner VSS leaf
XR1 inner q VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
.ends mid
xtop n1 n2 0 mid
XM9 n1 n2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.control
* a control block is ignored by the reader
XMnot a b c d sg13_lv_nmos
.endc
.end
