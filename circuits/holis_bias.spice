* ============================================================================
* holis_bias.spice    cascode bias tree from the bench current
* ============================================================================

.subckt holis_bias vdd vss ibias bias_p bias_pc bias_nc bias_n en

* ----------------------------------------------------------------------------
* Unit devices
* ----------------------------------------------------------------------------
* Core and buffer scale these units by width, so every bias line sets one
* current density:
*   bias_n   nfet_01v8      W=4 L=2   10 uA sink
*   bias_nc  nfet_01v8      W=4 L=2   cascode, sink keeps V_DS 0.23 to 0.36 V
*   bias_p   pfet_01v8      W=8 L=1   10 uA source
*   bias_pc  pfet_01v8_lvt  W=8 L=1   cascode, source keeps V_SD 0.26 to 0.36 V
* Each diode sits under a unit cascode of its own, so it runs at the V_DS of
* the copies it feeds rather than at its V_GS. bias_p and bias_pc hang off
* IBIAS alone and bias_n and bias_nc off bias_p, so the tree has no loop and
* needs no start-up.

* reference diode
* Long, because xnsp copies it at 0.33 V of V_DS at ss_cold against 0.8 V.
* W/L stays near the unit's: at W/L 1 the slower reference cost 1.8 dB of
* supply rejection at 1 MHz (ss_cold).
xnref   ibias      ibias      vss      vss sky130_fd_pr__nfet_01v8     w=11  l=5    nf=2 ad=3.19  as=3.19  pd=12.16 ps=12.16  $ two fingers, copy at 0.33 V -2.0 %, unit -3.7 %

* bias_p branch
xnsp    bias_p     ibias_copy vss      vss sky130_fd_pr__nfet_01v8     w=11  l=5    nf=2 ad=3.19  as=3.19  pd=12.16 ps=12.16  $ same as xnref
xpcp    bias_p     bias_pc    diode_p  vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=1    nf=1 ad=2.32  as=2.32  pd=8.58  ps=8.58  $ unit cascode
xpdp    diode_p    bias_p     vdd      vdd sky130_fd_pr__pfet_01v8     w=8   l=1    nf=1 ad=2.32  as=2.32  pd=8.58  ps=8.58  $ unit diode

* bias_n branch
xpsn    source_n   bias_p     vdd      vdd sky130_fd_pr__pfet_01v8     w=8   l=1    nf=1 ad=2.32  as=2.32  pd=8.58  ps=8.58  $ unit source
xpcn    bias_n     bias_pc    source_n vdd sky130_fd_pr__pfet_01v8_lvt w=8   l=1    nf=1 ad=2.32  as=2.32  pd=8.58  ps=8.58  $ unit cascode, xpsn at xpdp's V_SD
xncn    bias_n     bias_nc    diode_n  vss sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1 ad=1.16  as=1.16  pd=4.58  ps=4.58  $ unit cascode
xndn    diode_n    bias_n     vss      vss sky130_fd_pr__nfet_01v8     w=4   l=2    nf=1 ad=1.16  as=1.16  pd=4.58  ps=4.58  $ unit diode

* bias_pc branch
* Narrow diode at eight times the cascode's density, so the sources keep 0.3 V.
* xnspc takes its gate from the reference, not from bias_n, because bias_n
* now hangs off bias_pc through xpcn and the two would close a loop with a
* zero-current state.
xnspc   bias_pc    ibias_copy vss      vss sky130_fd_pr__nfet_01v8     w=11  l=5    nf=2 ad=3.19  as=3.19  pd=12.16 ps=12.16  $ same as xnref
xpdpc   bias_pc    bias_pc    vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=1    nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58  $ W/L 1, eight times denser

* bias_nc branch
* Long narrow diode, so the sinks keep 0.3 V under their cascodes
xpsnc   bias_nc    bias_p     vdd      vdd sky130_fd_pr__pfet_01v8     w=8   l=1    nf=1 ad=2.32  as=2.32  pd=8.58  ps=8.58  $ unit source
xndnc   bias_nc    bias_nc    vss      vss sky130_fd_pr__nfet_01v8     w=1   l=3    nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58  $ W/L 1/3, about 0.3 V above unit V_GS

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* With en low every branch from VDD is cut and the lines are parked at their
* rails. The reference diode stays on IBIAS, so the bench current keeps a
* defined pin voltage. xnsp's gate is switched from ibias to VSS rather than
* cut by a series device, because with bias_p pulled up it would still copy
* IBIAS from VDD, and bias_p leaves no headroom for a switch at ss_cold.

* enable complement
xnen    en_bar     en         vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58  $ minimum logic
xpen    en_bar     en         vdd      vdd sky130_fd_pr__pfet_01v8     w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=2.58  ps=2.58

* gate of xnsp and xnspc, passed from ibias or held at VSS
* Gate current only, so minimum devices settle it within nanoseconds.
xnpass  ibias_copy en         ibias    vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58  $ minimum switch
xppass  ibias_copy en_bar     ibias    vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58
xnoff   ibias_copy en_bar     vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58

* line parking
xpoffp  bias_p     en         vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58  $ minimum switch
xpoffpc bias_pc    en         vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58
xnoffn  bias_n     en_bar     vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58
xnoffnc bias_nc    en_bar     vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58

* cascode sources
* Both devices beside each of these nodes are off in power-down, so without
* a switch it would hold its running voltage on leakage alone.
xpoffdp diode_p    en         vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58  $ minimum switch
xpoffsn source_n   en         vdd      vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58
xnoffdn diode_n    en_bar     vss      vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=1.58  ps=1.58

.ends holis_bias
