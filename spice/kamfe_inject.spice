* kamfe test injector
.subckt kamfe_inject in vinj strobe vssa vddd vssd vssi

* injection capacitor
* 8.17 um square gives 100 fF at 1.5 fF/um2
xcinj in plate cap_cmim w=8.17u l=8.17u

* plate switches
* NMOS on both sides because vinj sits at 0.2 V or less, where a PMOS from vinj starves.
* 2 um keeps the on-resistance near 1 kOhm, so the plate settles in a few ns.
* Level shift: the gates swing the full vddd rail from the drivers below, far beyond the
* 0.2 V of vinj, so digital rail bounce leaves each switch on or off.
xmvinj plate phase_vinj vinj vssi sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgnd plate phase_gnd vssi vssi sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* strobe buffer and phase drivers, on the digital rails
xmbn strobe_n strobe vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp strobe_n strobe vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* non-overlapping phases
* Each NOR waits for the other phase, delayed by two inverters, to fall first.
xnor_vinj phase_vinj strobe delay_gnd vddd vssd vssi kamfe_inject_nor
xnor_gnd phase_gnd strobe_n delay_vinj vddd vssd vssi kamfe_inject_nor
xdv1 phase_vinj delay_vinj_n vddd vssd vssi kamfe_inject_inverter
xdv2 delay_vinj_n delay_vinj vddd vssd vssi kamfe_inject_inverter
xdg1 phase_gnd delay_gnd_n vddd vssd vssi kamfe_inject_inverter
xdg2 delay_gnd_n delay_gnd vddd vssd vssi kamfe_inject_inverter

* wire loads
cw_plate plate vssi 3f
cw_in in vssi 2f
cw_vinj vinj vssa 2f
cw_phase_vinj phase_vinj vssa 1f
cw_phase_gnd phase_gnd vssa 1f
cw_strobe_n strobe_n vssa 0.5f
cw_delay_vinj delay_vinj vssa 0.5f
cw_delay_gnd delay_gnd vssa 0.5f
.ends kamfe_inject

.subckt kamfe_inject_inverter a y vddd vssd vssi
xmn y a vssd vssi sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp y a vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kamfe_inject_inverter

* two PMOS in series, so each is twice the inverter's width
.subckt kamfe_inject_nor y a b vddd vssd vssi
xmna y a vssd vssi sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb y b vssd vssi sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa mid a vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb y b mid vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends kamfe_inject_nor
