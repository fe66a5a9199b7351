* kamfe test injector
.subckt kamfe_inject in vinj strobe vdd vss

* injection capacitor
* 8.17 um square gives 100 fF at 1.5 fF/um2
xcinj in plate cap_cmim w=8.17u l=8.17u

* plate switches
* NMOS on both sides because vinj sits at 0.2 V or less, where a PMOS from vinj starves.
* 2 um keeps the on-resistance near 1 kOhm, so the plate settles in a few ns.
xmvinj plate phase_vinj vinj vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgnd plate phase_gnd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* strobe buffer
xmbn strobe_n strobe vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp strobe_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* non-overlapping phases
* Each NOR waits for the other phase, delayed by two inverters, to fall first.
xnor_vinj phase_vinj strobe delay_gnd vdd vss kamfe_inject_nor
xnor_gnd phase_gnd strobe_n delay_vinj vdd vss kamfe_inject_nor
xdv1 phase_vinj delay_vinj_n vdd vss kamfe_inject_inverter
xdv2 delay_vinj_n delay_vinj vdd vss kamfe_inject_inverter
xdg1 phase_gnd delay_gnd_n vdd vss kamfe_inject_inverter
xdg2 delay_gnd_n delay_gnd vdd vss kamfe_inject_inverter

* wire loads
cw_plate plate vss 3f
cw_in in vss 2f
cw_vinj vinj vss 2f
cw_phase_vinj phase_vinj vss 1f
cw_phase_gnd phase_gnd vss 1f
cw_strobe_n strobe_n vss 0.5f
cw_delay_vinj delay_vinj vss 0.5f
cw_delay_gnd delay_gnd vss 0.5f
.ends kamfe_inject

.subckt kamfe_inject_inverter a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kamfe_inject_inverter

* two PMOS in series, so each is twice the inverter's width
.subckt kamfe_inject_nor y a b vdd vss
xmna y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb y b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb y b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends kamfe_inject_nor
