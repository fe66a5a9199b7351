* kamfe power: supply current of the channel at rest, from a transient
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215

.include channel.inc

.options method=gear reltol=1e-4
.save i(vsupply) i(iref_source)
.tran 10n 10u

* The bench's 10 uA reference is counted, because the channel draws it.
.meas tran supply avg i(vsupply) from=5u to=10u
.meas tran supply_ua param='-supply*1e6'
.meas tran power_mw param='-supply*vdd*1e3'
.end
