pa_cgbias with bias on: VCG as a share of VDD, charging acceleration off
* The sign-off tool prepends the corner's models, .temp, .param vdd and the cell.
* BIAS_ON high, FC low: only the slow divider (MPS, RS1 over RS2) sets VCG. R1 asks for at least 0.97 VDD.
VDD vdd 0 {vdd}
VON on 0 {vdd}
VFC fc 0 0
Xdut vdd 0 vcg on fc pa_cgbias

.control
set num_threads=1
op
let ratio = v(vcg) / v(vdd)
echo "vcg_ratio = $&ratio"
quit
.endc
.end
