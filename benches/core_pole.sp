core output node pole with the trimmed tail

.include benches/lib/core_fixture.spice
.include benches/lib/idle_ports.spice

.include benches/lib/if_load.spice

* test current into the output nodes
iprobe_p 0 if_p dc 0 ac 0.5
iprobe_n 0 if_n dc 0 ac -0.5

.control
let tail_ma = 1e3 * current
echo "tail_ma = $&tail_ma"

* impedance of one output node
ac dec 40 1g 100g
let side = v(if_p) - v(if_n)
let magnitude = abs(side)
let low = magnitude[0]
let corner = low / sqrt(2)
meas ac pole when magnitude=corner fall=1
let pole_ghz = pole / 1e9
let susceptance_all = imag(1 / side)
meas ac susceptance find susceptance_all at=12g
let node_ff = 1e15 * susceptance / (2 * pi * 12e9)
echo "pole_ghz = $&pole_ghz"
echo "node_ff = $&node_ff"
.endc

.end
