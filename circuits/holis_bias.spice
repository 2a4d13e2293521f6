* ============================================================================
* holis_bias.spice    cascode bias tree from the bench current
* ============================================================================
* Unit devices, each carrying 10 uA at its gate voltage:
*   bias_n   nfet_01v8      W=4 L=2   sinks
*   bias_nc  nfet_01v8      W=4 L=2   cascodes over sinks, sink V_DS 0.23 to 0.36 V
*   bias_p   pfet_01v8      W=8 L=1   sources
*   bias_pc  pfet_01v8_lvt  W=8 L=1   cascodes under sources, source V_SD 0.26 to 0.36 V
* Every branch hangs off IBIAS through bias_p, so the tree has no loop and
* needs no start-up.
* Junction areas take 0.29 um of diffusion beside each gate.

.subckt holis_bias vdd vss ibias bias_p bias_pc bias_nc bias_n

* reference diode
xnref  ibias   ibias  vss vss sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* bias_p branch
xnsp   bias_p  ibias  vss vss sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xpdp   bias_p  bias_p vdd vdd sky130_fd_pr__pfet_01v8     w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

* bias_n branch
xpsn   bias_n  bias_p vdd vdd sky130_fd_pr__pfet_01v8     w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xndn   bias_n  bias_n vss vss sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* bias_pc branch
* Narrow diode at eight times the cascode's density, so the sources keep 0.3 V
xnspc  bias_pc bias_n  vss vss sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xpdpc  bias_pc bias_pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* bias_nc branch
* Long narrow diode, so the sinks keep 0.3 V under their cascodes
xpsnc  bias_nc bias_p  vdd vdd sky130_fd_pr__pfet_01v8     w=8 l=1 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
xndnc  bias_nc bias_nc vss vss sky130_fd_pr__nfet_01v8     w=1 l=3 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

.ends holis_bias
