* HOLIS bias tree, unit loads
* ============================================================================
* bias.sp    bias tree currents into unit loads
* ============================================================================

vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* unit sink under unit cascode
vsink vdd sink_d 0
xcasn sink_d bias_nc sink_s 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xsink sink_s bias_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* unit source over unit cascode
vsrc src_d 0 0
xcasp src_d bias_pc src_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xsrc src_s bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

.control
op
let sink_ua = i(vsink)*1e6
let source_ua = i(vsrc)*1e6
let sink_vds = v(sink_s)
let source_vsd = {vdd}-v(src_s)
let supply_ua = -i(vdd)*1e6
print v(bias_n) v(bias_nc) v(bias_p) v(bias_pc)
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
echo "sink_vds = $&sink_vds"
echo "source_vsd = $&source_vsd"
echo "supply_ua = $&supply_ua"
.endc
.end
