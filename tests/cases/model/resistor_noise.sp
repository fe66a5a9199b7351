* known answer: 1 MOhm on 1 pF at 27 C, kT/C of 64.3 uV rms
.temp 27
vin in 0 dc 0 ac 1
rsource in out 1meg
cload out 0 1p
.control
set sqrnoise
noise v(out) vin dec 20 100 100meg 1
let noise_uv = sqrt(onoise_total) * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
