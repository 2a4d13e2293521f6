* ============================================================================
* replica.spice    NMOS replica mirror that draws the input current
* ============================================================================
* The bench feeds replica_gate with its current. The output device stops
* near VSS in triode once HOLIS is powered down, as a sense-FET replica
* would, where an ideal source would pull IIN below ground.

xreplica_in  replica_gate replica_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58  $ unit diode
xreplica_out iin          replica_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58  $ unit copy
