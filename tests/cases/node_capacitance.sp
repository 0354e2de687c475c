* Capacitor network with known capacitances at two probed nodes
.param scale=1 series=1
vprobe_a asource 0 dc 0.85 ac 1
rprobe_a asource a 1k
vprobe_b bsource 0 dc 0.85 ac 0
rprobe_b bsource b 1k
ca a 0 {100f * scale}
cab a b {50f * scale}
cb b 0 {200f * scale}
rseries b tap {series}
ctap tap 0 {100f * scale}
