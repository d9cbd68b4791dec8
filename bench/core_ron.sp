pa_core stack on-resistance: both sides on, 20 mA into each drain
* The sign-off tool prepends the corner's models, .temp, .param vdd and the cell.
* Gates at VDD, VCG at 0.995 VDD (pa_cgbias's divider), VBB at 0.45 V (the CG p-well's forward bias while on).
* ron_ohm = V(drain) / 20 mA for the worse side: CS and CG in series with the drain, cascode, source and
* ground wiring of the extracted layout.
VDD vdd 0 {vdd}
VCG vcg 0 {0.995*vdd}
VBB vbb 0 0.45
VGP gp 0 {vdd}
VGN gn 0 {vdd}
IDP 0 dp 20m
IDN 0 dn 20m
Xdut vdd 0 gp gn dp dn vcg vbb pa_core

.control
set num_threads=1
op
let rp = v(dp) / 20m
let rn = v(dn) / 20m
let ron = rp
if rn > rp
  let ron = rn
end
echo "ron_p_ohm = $&rp"
echo "ron_n_ohm = $&rn"
echo "ron_ohm = $&ron"
quit
.endc
.end
