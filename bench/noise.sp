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
* a 13 fC pulse at the same detector and leakage.
.control
set sqrnoise
let worst = vector(2) * 0
let volts_per_electron = vector(2) * 0
let before = tstep - 2u
let after = tstep + 5u
let index = 0
foreach detector 5p 10p
  foreach direction 1 2
    alterparam cdet = $detector
    alterparam drawn = 5n
    alterparam sourced = 1e-21
    if $direction = 2
      alterparam drawn = 1e-21
      alterparam sourced = 5n
    end
    reset
    tran 5n 30u 0 20n
    meas tran base avg v(shout) from=$&before to=$&tstep
    meas tran peak max v(shout) from=$&tstep to=$&after
    let volts_per_electron[0] = (peak - base) / (charge / 1.602177e-19)
    noise v(shout) vcharge dec 20 100 100meg 1
    let enc = sqrt(onoise_total) / volts_per_electron[0]
    echo "enc_{$detector}_{$direction}_e = $&enc"
    print all > contributions_{$detector}_{$direction}.txt
    echo "enc_total = $&enc" >> contributions_{$detector}_{$direction}.txt
    if enc > worst[index]
      let worst[index] = enc
    end
    destroy all
  end
  let index = index + 1
end
let enc_5 = worst[0]
let enc_10 = worst[1]
echo "enc_5pf_e = $&enc_5"
echo "enc_10pf_e = $&enc_10"
.endc
.end
