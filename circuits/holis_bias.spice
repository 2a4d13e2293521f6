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
* Every branch hangs off IBIAS through bias_p, so the tree has no loop and
* needs no start-up.

* reference diode
xnref  ibias   ibias  vss vss sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58  $ unit, takes IBIAS

* bias_p branch
xnsp   bias_p  ibias_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58  $ unit sink
xpdp   bias_p  bias_p vdd vdd sky130_fd_pr__pfet_01v8     w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58  $ unit diode

* bias_n branch
xpsn   bias_n  bias_p vdd vdd sky130_fd_pr__pfet_01v8     w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58  $ unit source
xndn   bias_n  bias_n vss vss sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58  $ unit diode

* bias_pc branch
* Narrow diode at eight times the cascode's density, so the sources keep 0.3 V
xnspc  bias_pc bias_n  vss vss sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58  $ unit sink
xpdpc  bias_pc bias_pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ W/L 1, eight times denser

* bias_nc branch
* Long narrow diode, so the sinks keep 0.3 V under their cascodes
xpsnc  bias_nc bias_p  vdd vdd sky130_fd_pr__pfet_01v8     w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58  $ unit source
xndnc  bias_nc bias_nc vss vss sky130_fd_pr__nfet_01v8     w=1 l=3 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ W/L 1/3, about 0.3 V above unit V_GS

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* With en low every branch from VDD is cut and the lines are parked at their
* rails. The reference diode stays on IBIAS, so the bench current keeps a
* defined pin voltage. xnsp's gate is switched from ibias to VSS rather than
* cut by a series device, because with bias_p pulled up it would still copy
* IBIAS from VDD, and bias_p leaves no headroom for a switch at ss_cold.

* enable complement
xnen   en_bar  en     vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ minimum logic
xpen   en_bar  en     vdd vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* xnsp gate, passed from ibias or held at VSS
* Gate current only, so minimum devices settle it within nanoseconds.
xnpass ibias_copy en     ibias vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ minimum switch
xppass ibias_copy en_bar ibias vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnoff  ibias_copy en_bar vss   vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* line parking
xpoffp  bias_p  en     vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ minimum switch
xpoffpc bias_pc en     vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnoffn  bias_n  en_bar vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnoffnc bias_nc en_bar vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

.ends holis_bias
