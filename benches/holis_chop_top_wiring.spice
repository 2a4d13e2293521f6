* ============================================================================
* holis_chop_top_wiring.spice    estimated top-level wiring of HOLIS-C
* ============================================================================
* Until HOLIS-C is drawn, the nets that it shares with HOLIS take the
* figures extracted from the HOLIS macro, and CHOP and the eight phase
* lines, each run across the core and the buffer, 20 fF each.

.subckt holis_chop_top_wiring vdd vss iin vref ibias range en chop out bias_p bias_pc bias_nc bias_n core_out sense
+ phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar

* ----------------------------------------------------------------------------
* Nets shared with HOLIS
* ----------------------------------------------------------------------------
cground_vdd          vdd        vss        30.744f
cground_iin          iin        vss        4.559f
cground_ibias        ibias      vss        1.372f
cground_range        range      vss        3.960f
cground_en           en         vss        28.275f
cground_out          out        vss        11.131f
cground_bias_p       bias_p     vss        6.255f
cground_bias_pc      bias_pc    vss        2.225f
cground_bias_nc      bias_nc    vss        1.947f
cground_bias_n       bias_n     vss        10.128f
cground_core_out     core_out   vss        4.711f
cground_sense        sense      vss        4.437f
cvdd_iin             vdd        iin        0.536f
cvdd_range           vdd        range      1.052f
cvdd_en              vdd        en         11.001f
cvdd_bias_p          vdd        bias_p     6.850f
cvdd_bias_pc         vdd        bias_pc    1.468f
cvdd_bias_nc         vdd        bias_nc    0.494f
cvdd_bias_n          vdd        bias_n     0.314f
cvdd_sense           vdd        sense      0.057f
ciin_vref            iin        vref       0.275f
ciin_core_out        iin        core_out   0.471f
cibias_en            ibias      en         0.137f
crange_en            range      en         2.409f
crange_bias_p        range      bias_p     0.900f
crange_bias_pc       range      bias_pc    0.049f
crange_bias_nc       range      bias_nc    0.051f
crange_bias_n        range      bias_n     0.481f
crange_sense         range      sense      0.185f
cen_out              en         out        1.594f
cen_bias_p           en         bias_p     1.885f
cen_bias_pc          en         bias_pc    1.033f
cen_bias_nc          en         bias_nc    0.151f
cen_bias_n           en         bias_n     0.151f
cen_sense            en         sense      0.070f
cout_bias_p          out        bias_p     1.280f
cout_bias_pc         out        bias_pc    0.049f
cout_bias_nc         out        bias_nc    0.323f
cout_bias_n          out        bias_n     0.442f
cbias_p_bias_pc      bias_p     bias_pc    19.836f
cbias_p_bias_nc      bias_p     bias_nc    0.126f
cbias_p_bias_n       bias_p     bias_n     0.136f
cbias_p_sense        bias_p     sense      0.052f
cbias_pc_bias_nc     bias_pc    bias_nc    19.875f
cbias_pc_bias_n      bias_pc    bias_n     0.089f
cbias_nc_bias_n      bias_nc    bias_n     20.174f
ccore_out_sense      core_out   sense      0.195f

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
cground_chop         chop       vss        3.960f
cvdd_chop            vdd        chop       1.052f
cground_phi1         phi1       vss        20f
cground_phi1_bar     phi1_bar   vss        20f
cground_phi2         phi2       vss        20f
cground_phi2_bar     phi2_bar   vss        20f
cground_psi1         psi1       vss        20f
cground_psi1_bar     psi1_bar   vss        20f
cground_psi2         psi2       vss        20f
cground_psi2_bar     psi2_bar   vss        20f
.ends holis_chop_top_wiring
