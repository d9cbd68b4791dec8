* pa_top.spice: the levels above the leaf cells of eurburst-classe-pa, hand-written SPICE.
*
* pa_ana  the analog macro: two input buffers, two driver chains, the cascode Class-E core, the common-gate
*         bias with its charging acceleration switch, and the output network; the sequencer's outputs reach
*         the analog blocks through the kit's sg13g2 buffers (transistors).
* pa_top  the whole macro: pa_ana and the sequencer as synthesised sg13g2 cells (build/seq/pa_seq_gates.spice,
*         made by `make` from rtl/pa_seq.sv).
*
* Leaf port orders (xschem schematics in design/):
*   pa_buf    VDD VSS IN OUT EN          pa_drv    VDD VSS IN OUT EN PON
*   pa_core   VDD VSS GP GN DP DN VCG VBB    pa_cgbias VDD VSS VCG VBB BIAS_ON FC
*   (pa_core's VDD ties the deep n-well ring around the CG p-well; VBB is that well's bias from pa_cgbias)
*   pa_outnet VDD VSS DP DN RFO
* Coils are lumped models (design/coil.spice, which the sign-off configuration gives with pa_outnet); a deck
* sets .param coil_kdc (1 for power, 0.4 for stress).
*
* Estimated wire loads of the top-level nets are the kit's cparasitic (it follows the corner like wiring):
*   control nets from the logic edge to the blocks, about 150 um of Metal2 each: 20 fF;
*   VCG and VBB from pa_cgbias to the core's edge, about 250 um of Metal4 at 0.2 fF/um: 50 fF each.
* The drain and gate buses (DP/DN on TopMetal2, GP/GN on TopMetal1, each across the core's 297 um) and VCG and VBB
* inside pa_core and pa_cgbias are drawn and come with their extractions: no estimate here.

* pa_ana: VDD feeds the core's network, the bias and the control buffers; VDDD feeds the input buffers and
* the driver chains. pa_top joins them; the pa bench puts an ammeter between them to print pdrv_mw.
* Controls BIAS_ON BUF_EN FC DRV_EN are logic levels from the sequencer (active high).
.subckt pa_ana VDD VDDD VSS RFIP RFIN RFO BIAS_ON BUF_EN FC DRV_EN
* control buffers: the kit's sg13g2_buf_2 (ports X A VDD VSS), one for each control net
Xcb1 bias_on_a BIAS_ON VDD VSS sg13g2_buf_2
Xcb2 buf_en_a BUF_EN VDD VSS sg13g2_buf_2
Xcb3 fc_a FC VDD VSS sg13g2_buf_2
Xcb4 drv_en_a DRV_EN VDD VSS sg13g2_buf_2
Xcw1 bias_on_a VSS cparasitic c=20f
Xcw2 buf_en_a VSS cparasitic c=20f
Xcw3 fc_a VSS cparasitic c=20f
Xcw4 drv_en_a VSS cparasitic c=20f
Xcwvcg vcg VSS cparasitic c=50f
Xcwvbb vbb VSS cparasitic c=50f
* positive side: RFIP -> buffer -> driver -> gate of the switch under drain DP
Xbufp VDDD VSS RFIP bp buf_en_a pa_buf
Xdrvp VDDD VSS bp gp drv_en_a buf_en_a pa_drv
* negative side
Xbufn VDDD VSS RFIN bn buf_en_a pa_buf
Xdrvn VDDD VSS bn gn drv_en_a buf_en_a pa_drv
Xcore VDD VSS gp gn dp dn vcg vbb pa_core
Xbias VDD VSS vcg vbb bias_on_a fc_a pa_cgbias
Xnet VDD VSS dp dn RFO pa_outnet
.ends pa_ana

* pa_top: the macro as the SoC sees it.
.include ../build/seq/pa_seq_gates.spice
.subckt pa_top VDD VSS RFIP RFIN RFO EN REFCLK WCNT2 WCNT1 WCNT0 READY
Xana VDD VDD VSS RFIP RFIN RFO bias_on buf_en fc drv_en pa_ana
Xseq EN REFCLK WCNT2 WCNT1 WCNT0 bias_on buf_en fc drv_en ready_i VDD VSS pa_seq
Xrdy READY ready_i VDD VSS sg13g2_buf_2
.ends pa_top
