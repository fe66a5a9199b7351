* kamfe noise spectrum at shout with 5 pF and 5 nA drawn, for the datasheet's plot
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.param charge=13f tstep=20u

.include channel.inc

.include charge.inc
.include trim_search.inc

.options method=gear reltol=1e-4
.csparam charge={charge}
.csparam tstep={tstep}

* The spectra of every source go to spectrum.raw, in ASCII because some sources' names
* hold spaces, and the integrated noise to totals.txt, over the noise bench's band.
.control
set sqrnoise
let before = tstep - 2u
let after = tstep + 5u
op
tran 5n 30u 0 20n
meas tran base avg v(shout) from=$&before to=$&tstep
meas tran peak max v(shout) from=$&tstep to=$&after
let volts_per_electron = (peak - base) / (charge / 1.602177e-19)
set gain_plot = $curplot
noise v(shout) vcharge dec 20 1 10g 1
let enc = sqrt(onoise_total) / {$gain_plot}.volts_per_electron
echo "enc_e = $&enc"
print all > totals.txt
echo "enc_total = $&enc" >> totals.txt
setplot noise1
set filetype=ascii
write spectrum.raw
.endc
.end
