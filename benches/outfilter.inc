* outfilter: each output's current through a first-order filter of 20 ns, 1 V a uA (a
* current-controlled source into 1 MOhm and 20 fF), at node f_NAME for the hold source vNAME, for
* the kick figures (benches/kick.sp, benches/whole.sp). At a cal_en edge the outputs carry
* displacement spikes some tens of ps wide, the charge that their gates' channel moves as pb
* shifts by microvolts (under 0.001 fC), which the filter takes out; a move over 0.1 us, like the
* kick of the switched copy (design notes 22), passes it whole.
ff_k0 0 f_k0 vk0 1
ff_k1 0 f_k1 vk1 1
ff_k2 0 f_k2 vk2 1
ff_k3 0 f_k3 vk3 1
ff_s0 0 f_s0 vs0 1
ff_s1 0 f_s1 vs1 1
rf_k0 f_k0 0 1meg
rf_k1 f_k1 0 1meg
rf_k2 f_k2 0 1meg
rf_k3 f_k3 0 1meg
rf_s0 f_s0 0 1meg
rf_s1 f_s1 0 1meg
cf_k0 f_k0 0 20f
cf_k1 f_k1 0 20f
cf_k2 f_k2 0 20f
cf_k3 f_k3 0 20f
cf_s0 f_s0 0 20f
cf_s1 f_s1 0 20f
.save v(f_k0) v(f_k1) v(f_k2) v(f_k3) v(f_s0) v(f_s1)
