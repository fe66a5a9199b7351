* kamfe two-stage Miller OTA
.subckt kamfe_ota inp inn out ibias vdda vssa vssi

* bias diode, 10 uA
* Every mirror here is built from 4 um fingers: the kit's sg13_lv devices carry far more current
* per micron when wide (a single 32 um finger gives 8 times an 8 um one), so only equal fingers
* keep a ratio.
xmbias ibias ibias vssa vssi sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* bias filter, 1 MOhm on 5 pF
* The output sink copies the bias diode's noise, and the bias block's, four times into the
* output, where the shaper's loop leaves it about 250 e of the ENC at fast. A 32 kHz corner
* keeps it below the shaper's band.
xrbias ibias bias_quiet vssi rppd w=0.5u l=1923u b=0
xcbias bias_quiet vssa cap_cmim w=57.7u l=57.7u

* tail, 20 uA
xmtail tail bias_quiet vssa vssi sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* input pair
* 40/1 um puts the pair in weak inversion, so its gate-source voltage stays near 0.2 V and
* the tail keeps about 0.2 V with the inputs at 0.4 V.
xminp first inp tail vssi sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xminn mirror inn tail vssi sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* mirror load, 10 uA each
* 8/4 um gives the loads a twentieth of the pair's W/L, so their thermal and 1/f noise stay
* below the pair's: at 16/2 um and half the current they gave about 160 e of the ENC at fast.
xmloadd mirror mirror vdda vdda sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmloado first mirror vdda vdda sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* output stage, 40 uA
* four times the load and bias fingers, so the stage carries its sink's current at zero offset
xmdrive out first vdda vdda sg13_lv_pmos w=32u l=4u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmsink out bias_quiet vssa vssi sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* Miller compensation
* 1 pF sets the unity-gain frequency near 31 MHz at 10 uA, which keeps the delay of the two
* amplifiers below 60 ns. 5 kOhm moves the zero beyond it.
xcc out comp cap_cmim w=25.8u l=25.8u
xrz comp first vssi rppd w=0.5u l=9.82u b=0

* wire loads
cw_tail tail vssa 2f
cw_first first vssa 2f
cw_mirror mirror vssa 2f
cw_comp comp vssa 1f
cw_bias_quiet bias_quiet vssa 1f
.ends kamfe_ota
