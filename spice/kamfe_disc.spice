* kamfe ground-sensing discriminator
.subckt kamfe_disc shout vth hit ibias vdda vssa vddd vssd vssi

* bias input, 5 uA
* 2/1 um diodes are long enough for the mirrors below to match within a few percent.
xmbias ibias ibias vssa vssi sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpref pbias ibias vssa vssi sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpbias pbias pbias vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input source followers, 10 uA each
* Each follower sits in its own well tied to its source, which takes the body effect out
* of the level shift and keeps the pair's gates low enough for its loads at 1.08 V.
* 8/0.5 um followers run near weak inversion (0.5 V shift) with about 1 mV of mismatch.
xmsrc_s follow_s pbias vdda vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsrc_t follow_t pbias vdda vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfol_s vssa shout follow_s follow_s sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmfol_t vssa vth follow_t follow_t sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* input pair with diode loads, 10 uA tail
* 8/1 um pair for gain over the mirrors behind it, about 1.4 mV of mismatch.
xmtail tail ibias vssa vssi sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmin_s load_s follow_s tail vssi sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmin_t load_t follow_t tail vssi sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* 8/2 um loads are long for matching and wide enough to stay under 0.6 V of source-gate
* voltage at slow, which keeps the pair out of triode at 1.08 V.
xmload_s load_s load_s vdda vdda sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmload_t load_t load_t vdda vdda sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* common-source second stage
* Copies of the loads at 1:1, so the stage balances where the pair does.
xmcs_s stage2 load_s vdda vdda sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmcs_t mirror load_t vdda vdda sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* 1/4 um mirror in strong inversion, so its current mismatch refers to about 1 mV at the input.
xmmir_d mirror mirror vssa vssi sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmmir_o stage2 mirror vssa vssi sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascaded third stage, 5 uA, on the digital rails because it switches full swing
* The same size and current as the mirror diode, so it trips where stage2 balances.
* Level shift: its gate is stage2 on vssa and its load's gate pbias on vdda; 10 mV of digital
* rail bounce moves its trip by 10 mV at stage2, under 0.1 mV at the input.
xmgain stage3 stage2 vssd vssi sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgload stage3 pbias vddd vddd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output inverter, on the digital rails
* minimum length for speed, PMOS twice as wide for a balanced edge into 20 fF
xmout_n hit stage3 vssd vssi sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmout_p hit stage3 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
cw_pbias pbias vssa 2f
cw_follow_s follow_s vssa 2f
cw_follow_t follow_t vssa 2f
cw_tail tail vssa 1f
cw_load_s load_s vssa 1f
cw_load_t load_t vssa 1f
cw_mirror mirror vssa 1f
cw_stage2 stage2 vssa 1f
cw_stage3 stage3 vssa 1f
.ends kamfe_disc
