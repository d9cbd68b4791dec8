pa_cgbias with bias on: VCG and VBB as shares of VDD, charging acceleration off
* The sign-off tool prepends the corner's models, .temp, .param vdd and the cell.
* BIAS_ON high, FC low: only the slow dividers set VCG and VBB. R1 asks for VCG at least 0.97 VDD; R12 sets VBB
* near 0.45 VDD (the CG well's forward body bias).
VDD vdd 0 {vdd}
VON on 0 {vdd}
VFC fc 0 0
Xdut vdd 0 vcg vbb on fc pa_cgbias

.control
set num_threads=1
op
let ratio = v(vcg) / v(vdd)
echo "vcg_ratio = $&ratio"
let vbb_share = v(vbb) / v(vdd)
echo "vbb_ratio = $&vbb_share"
quit
.endc
.end
