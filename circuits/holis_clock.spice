* ============================================================================
* holis_clock.spice    chop clock with gap and overlap phases
* ============================================================================

.subckt holis_clock vdd vss chop en phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar

* ----------------------------------------------------------------------------
* Gated input
* ----------------------------------------------------------------------------

* CHOP sits at the bottom of the NMOS stack, so with EN low the stack node
* can only be pulled to vss and no node follows CHOP up from vdd.
* Standard PMOS are 0.25 um long, because pfet_01v8 at 0.15 um leaks about
* 0.3 nA per um at tt and 0.1 uA per um at ff_hot (chop_clock_leakage bench).
xngen     chop_gated_bar en             gate_mid       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series
xngch     gate_mid       chop           vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpgen     chop_gated_bar en             vdd            vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.25 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
xpgch     chop_gated_bar chop           vdd            vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.25 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58

* enable complement
xnenbar   en_bar         en             vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpenbar   en_bar         en             vdd            vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.25 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
* Delay line
* ----------------------------------------------------------------------------

* The phi edges are taken from taps 1 and 4 and the psi edges from taps 2
* and 3, so the gap is the delay from 1 to 4 and the overlap the delay from
* 2 to 3. Equal delays from 1 to 2 and from 3 to 4 centre both pairs on one
* instant. Each cell is a poly resistor into a MIM capacitor, and the cells
* are paired in opposite sense so that the receivers' unequal rise and fall
* delays cancel at both CHOP edges.

* The receivers are lvt, because a standard-Vt inverter has little overdrive
* at its threshold at 1.62 V. With standard-Vt receivers the chop_clock bench
* gave gaps from 2.3 ns (ff_cold) to 5.2 ns (ss_cold), and with lvt ones from
* 2.4 ns to 4.7 ns across the five corners. The receivers that sit low in
* standby stack a standard PMOS on the lvt one, because pfet_01v8_lvt leaks
* about 3 nA per um at tt. EN falling in phase 2 forces line2 and line3 at
* once, so that one edge is not timed by the cells.

* tap 1, high in phase 1
xnline1   line1          chop_gated_bar vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ minimum logic
xpline1   line1          chop_gated_bar vdd            vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.25 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
xntap1    tap1           line1          vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sharp edge into the cell and the split
xptap1    tap1           line1          vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58

* tap 2, high in phase 1
xrslow2   tap1           slow2          vss            sky130_fd_pr__res_high_po w=0.35 l=22  $ about 20 kOhm
xcslow2   slow2          vss                           sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xnline2   line2          slow2          vss            vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ lvt, see above
xnenline2 line2          en_bar         vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpline2   line2          slow2          line2_mid      vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
xpenline2 line2_mid      en_bar         vdd            vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ cuts the lvt leakage with EN low
xntap2    tap2           line2          vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xptap2    tap2           line2          vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58

* tap 3, high in phase 2, two cells of opposite sense
xrslow3   tap2           slow3          vss            sky130_fd_pr__res_high_po w=0.35 l=30  $ about 28 kOhm, sets the overlap
xcslow3   slow3          vss                           sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xnline3   line3          slow3          vss            vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnenline3 line3          en_bar         vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpline3   line3          slow3          line3_mid      vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
xpenline3 line3_mid      en_bar         vdd            vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.25 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
xrslow3b  line3          slow3b         vss            sky130_fd_pr__res_high_po w=0.35 l=30
xcslow3b  slow3b         vss                           sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xnline3b  line3b         slow3b         vss            vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpline3b  line3b         slow3b         vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
xntap3    tap3           line3b         vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xptap3    tap3           line3b         vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58

* tap 4, high in phase 2, opposite sense to tap 2
xrslow4   tap3           slow4          vss            sky130_fd_pr__res_high_po w=0.35 l=22
xcslow4   slow4          vss                           sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xnline4   line4          slow4          vss            vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpline4   line4          slow4          vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
xntap4    tap4           line4          vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xptap4    tap4           line4          vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Rail split
* ----------------------------------------------------------------------------

* Each tap gives a rail of its own sense through an always-on transmission
* gate and a rail of the other sense through an inverter of about the same
* delay. The "one" rails are high in phase 1 and the "two" rails in phase 2.

* tap 1
xnpass1   tap1_one       vdd            tap1           vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches the split inverter
xppass1   tap1_one       vss            tap1           vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xnsplit1  tap1_two       tap1           vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpsplit1  tap1_two       tap1           vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58

* tap 2
xnpass2   tap2_one       vdd            tap2           vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xppass2   tap2_one       vss            tap2           vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xnsplit2  tap2_two       tap2           vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpsplit2  tap2_two       tap2           vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58

* tap 3
xnpass3   tap3_two       vdd            tap3           vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xppass3   tap3_two       vss            tap3           vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xnsplit3  tap3_one       tap3           vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpsplit3  tap3_one       tap3           vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58

* tap 4
xnpass4   tap4_two       vdd            tap4           vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xppass4   tap4_two       vss            tap4           vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xnsplit4  tap4_one       tap4           vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpsplit4  tap4_one       tap4           vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Output gates and drivers
* ----------------------------------------------------------------------------

* Each line and its complement pass one gate and one driver, with the later
* tap nearest the gate output in both, so that they switch together.

* phi1
xnaphi1   phi1_pre       tap4_one       phi1_mid       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two in series
xnbphi1   phi1_mid       tap1_one       vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpaphi1   phi1_pre       tap4_one       vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xpbphi1   phi1_pre       tap1_one       vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xndphi1   phi1           phi1_pre       vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 0.25 pF in 0.7 ns at ss_cold, PMOS six times for equal drive
xpdphi1   phi1           phi1_pre       vdd            vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.25 nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58

* phi1_bar
xnaphi1b  phi1_bar_pre   tap4_two       vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnbphi1b  phi1_bar_pre   tap1_two       vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpaphi1b  phi1_bar_pre   tap4_two       phi1_bar_mid   vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.25 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ two in series
xpbphi1b  phi1_bar_mid   tap1_two       vdd            vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.25 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
xndphi1b  phi1_bar       phi1_bar_pre   vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpdphi1b  phi1_bar       phi1_bar_pre   vdd            vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.25 nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58

* phi2
xnaphi2   phi2_pre       tap4_two       phi2_mid       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xnbphi2   phi2_mid       tap1_two       vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpaphi2   phi2_pre       tap4_two       vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xpbphi2   phi2_pre       tap1_two       vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xndphi2   phi2           phi2_pre       vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpdphi2   phi2           phi2_pre       vdd            vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.25 nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58

* phi2_bar
xnaphi2b  phi2_bar_pre   tap4_one       vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnbphi2b  phi2_bar_pre   tap1_one       vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpaphi2b  phi2_bar_pre   tap4_one       phi2_bar_mid   vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.25 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
xpbphi2b  phi2_bar_mid   tap1_one       vdd            vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.25 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
xndphi2b  phi2_bar       phi2_bar_pre   vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpdphi2b  phi2_bar       phi2_bar_pre   vdd            vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.25 nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58

* psi1
xnapsi1   psi1_pre       tap3_one       vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnbpsi1   psi1_pre       tap2_one       vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpapsi1   psi1_pre       tap3_one       psi1_mid       vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.25 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
xpbpsi1   psi1_mid       tap2_one       vdd            vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.25 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
xndpsi1   psi1           psi1_pre       vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpdpsi1   psi1           psi1_pre       vdd            vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.25 nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58

* psi1_bar
xnapsi1b  psi1_bar_pre   tap3_two       psi1_bar_mid   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xnbpsi1b  psi1_bar_mid   tap2_two       vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpapsi1b  psi1_bar_pre   tap3_two       vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xpbpsi1b  psi1_bar_pre   tap2_two       vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xndpsi1b  psi1_bar       psi1_bar_pre   vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpdpsi1b  psi1_bar       psi1_bar_pre   vdd            vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.25 nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58

* psi2
xnapsi2   psi2_pre       tap3_two       vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnbpsi2   psi2_pre       tap2_two       vss            vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpapsi2   psi2_pre       tap3_two       psi2_mid       vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.25 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
xpbpsi2   psi2_mid       tap2_two       vdd            vdd  sky130_fd_pr__pfet_01v8 w=10   l=0.25 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
xndpsi2   psi2           psi2_pre       vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpdpsi2   psi2           psi2_pre       vdd            vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.25 nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58

* psi2_bar
xnapsi2b  psi2_bar_pre   tap3_one       psi2_bar_mid   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xnbpsi2b  psi2_bar_mid   tap2_one       vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpapsi2b  psi2_bar_pre   tap3_one       vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xpbpsi2b  psi2_bar_pre   tap2_one       vdd            vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.25 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
xndpsi2b  psi2_bar       psi2_bar_pre   vss            vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpdpsi2b  psi2_bar       psi2_bar_pre   vdd            vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.25 nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58

.ends holis_clock
