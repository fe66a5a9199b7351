* kamfe noise: ENC at 5 and 10 pF with 5 nA each way, from .noise on the schematic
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

* ENC is the integrated output noise over the peak of one electron, taken from
* a 13 fC pulse at the same detector and leakage. The band runs from 1 Hz to 10 GHz, where
* the density has fallen away at both ends; the shares below 1 kHz and above 10 MHz are
* printed beside it, because either one growing means the band has moved.
* A plain op ahead of each transient: at slow on the extracted core the transient's own
* operating point failed every stepping method and fell into the dead state, while op
* converges and hands the transient its solution as the first guess.
.control
set sqrnoise
let worst = vector(2) * 0
let worst_low = vector(2) * 0
let worst_high = vector(2) * 0
let band = vector(4) * 0
let volts_per_electron = vector(2) * 0
let before = tstep - 2u
let after = tstep + 5u
let index = 0
foreach detector 5p 10p
  foreach direction 1 2
    alterparam cdet = $detector
    alterparam drawn = 5n
    alterparam sourced = 1e-21
    alterparam servo_hold_guess = 0.22
    if $direction = 2
      alterparam drawn = 1e-21
      alterparam sourced = 5n
      * From 0.22 V this case's op fell into the dead state at slow on the schematic.
      alterparam servo_hold_guess = 0.19
    end
    reset
    op
    tran 5n 30u 0 20n
    meas tran base avg v(shout) from=$&before to=$&tstep
    meas tran peak max v(shout) from=$&tstep to=$&after
    let volts_per_electron[0] = (peak - base) / (charge / 1.602177e-19)
    noise v(shout) vcharge dec 20 1 10g 1
    let enc = sqrt(onoise_total) / volts_per_electron[0]
    let band[0] = onoise_total
    let band[3] = enc
    echo "enc_{$detector}_{$direction}_e = $&enc"
    print all > contributions_{$detector}_{$direction}.txt
    echo "enc_total = $&enc" >> contributions_{$detector}_{$direction}.txt
    destroy all
    noise v(shout) vcharge dec 20 1 1k 1
    let band[1] = onoise_total / band[0] * 100
    destroy all
    noise v(shout) vcharge dec 20 10meg 10g 1
    let band[2] = onoise_total / band[0] * 100
    destroy all
    let low_pct = band[1]
    let high_pct = band[2]
    echo "low_share_{$detector}_{$direction}_pct = $&low_pct"
    echo "high_share_{$detector}_{$direction}_pct = $&high_pct"
    if band[3] > worst[index]
      let worst[index] = band[3]
      let worst_low[index] = band[1]
      let worst_high[index] = band[2]
    end
  end
  let index = index + 1
end
let enc_5 = worst[0]
let enc_10 = worst[1]
let low_5 = worst_low[0]
let high_5 = worst_high[0]
let low_10 = worst_low[1]
let high_10 = worst_high[1]
echo "enc_5pf_e = $&enc_5"
echo "enc_10pf_e = $&enc_10"
echo "low_share_5pf_pct = $&low_5"
echo "high_share_5pf_pct = $&high_5"
echo "low_share_10pf_pct = $&low_10"
echo "high_share_10pf_pct = $&high_10"
.endc
.end
