model_switch: pa_core's stack, each side: on-state I(Vds) at stepped gate levels and off-state drain capacitance C(Vds)
* model/bench.py prepends the corner's header and the cells (pa_core, pa_cgbias) and runs it in its own folder.
* VCG and VBB come from pa_cgbias with BIAS_ON high and FC low, as while transmitting. The side not measured
* has its gate at 0 and its drain at VDD, as the choke holds it.
* Files: switch_p.txt, switch_n.txt (per gate level: drain voltage, drain current), cap_p.txt, cap_n.txt (drain
* voltage; the off-state drain's admittance Y at f0 to AC ground as cd = Im(Y)/w and in series form
* 1/Y = rs + 1/(j w cs)), bias.txt (VCG, VBB, the bias cell's supply current).
VDD vdd 0 {vdd}
VON on 0 {vdd}
VFC fc 0 0
VGP gp 0 0
VGN gn 0 0
VDP dp 0 {vdd} ac 1
VDN dn 0 {vdd} ac 0
Xcore vdd 0 gp gn dp dn vcg vbb pa_core
Xbias vdd 0 vcg vbb on fc pa_cgbias

.csparam vdd={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op
let ibias = -i(vdd)
wrdata bias.txt vcg vbb ibias
* gate levels 0 .. 1.15 VDD in steps of VDD/20 (the driver's edges and overshoot); drain -0.4 .. 3.6 V
let tmp = vdd/20
set vgstep = "$&tmp"
foreach side p n
  set vgs = 0
  let tmp = 0
  while tmp < 1.151*vdd
    alter vg$side dc = $vgs
    dc vd$side -0.4 3.6 0.04
    let id = -i(vd$side)
    let vg = id*0 + $vgs
    wrdata switch_{$side}.txt id vg
    let tmp = $vgs + $vgstep
    set vgs = "$&tmp"
  end
  alter vg$side dc = 0
end
* off-state drain capacitance: both gates at 0, the measured drain stepped, an AC volt on it alone
foreach side p n
  alter vdp ac = 0
  alter vdn ac = 0
  alter vd$side ac = 1
  set vd = -0.4
  let tmp = -0.4
  while tmp < 3.61
    alter vd$side dc = $vd
    ac lin 1 2.4e9 2.4e9
    let yd = -i(vd$side)
    let cd = imag(yd)/(2*pi*2.4e9)
    let rs = real(1/yd)
    let cs = -1/(2*pi*2.4e9*imag(1/yd))
    let vdc = real(cd)*0 + $vd
    wrdata cap_{$side}.txt vdc cd rs cs
    let tmp = $vd + 0.1
    set vd = "$&tmp"
  end
  alter vd$side dc = $&vdd
end
echo "model_switch done"
quit 0
.endc
.end
