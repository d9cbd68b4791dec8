pa_core stack on-resistance: one side on at a time, 20 mA into its drain
* The sign-off tool prepends the corner's models, .temp, .param vdd and the cell.
* Gate at VDD, VCG at 0.995 VDD (pa_cgbias's divider), VBB at 0.45 V (the CG p-well's forward bias while on).
* The other side is off and its drain held at VDD through 1 k, as the choke holds it in the PA (the two sides
* conduct in turn); the side that is on has its 1 k returned to 0 V, whose current is taken off the 20 mA.
* ron_ohm = V(drain) / I(stack), the worse side: CS and CG in series with the drain, cascode, source and ground
* wiring of the extracted layout, from the port labels.
VDD vdd 0 {vdd}
VCG vcg 0 {0.995*vdd}
VBB vbb 0 0.45
VGP gp 0 {vdd}
VGN gn 0 0
IDP 0 dp 20m
IDN 0 dn 0
VHP hp 0 0
VHN hn 0 {vdd}
RHP dp hp 1k
RHN dn hn 1k
Xdut vdd 0 gp gn dp dn vcg vbb pa_core

.control
set num_threads=1
op
let rp = v(dp) / (20m - v(dp) / 1k)
let vs = v(vdd)
set rpv = "$&rp"
alter vgp dc = 0
alter idp dc = 0
alter vhp dc = $&vs
alter vgn dc = $&vs
alter idn dc = 20m
alter vhn dc = 0
op
let rn = v(dn) / (20m - v(dn) / 1k)
let ron = rn
if $rpv > rn
  let ron = $rpv
end
echo "ron_p_ohm = $rpv"
echo "ron_n_ohm = $&rn"
echo "ron_ohm = $&ron"
quit
.endc
.end
