* kamfe power: supply current of the channel at rest, from a transient
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215

.include channel.inc

.options method=gear reltol=1e-4
.save i(vsupply) i(vsupply_digital) @iref_source[current]
.tran 10n 10u

* The bench's 10 uA reference is counted, because the channel draws it. It is fed against
* vssa, so it is added at the supply's level.
.meas tran supply avg i(vsupply) from=5u to=10u
.meas tran supply_digital avg i(vsupply_digital) from=5u to=10u
.meas tran reference avg @iref_source[current] from=5u to=10u
.meas tran supply_ua param='(reference-supply-supply_digital)*1e6'
.meas tran power_mw param='(reference-supply-supply_digital)*vdd*1e3'
.end
