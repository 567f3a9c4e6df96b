model parameters: the trimmed code

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 enable=0
.include benches/lib/model_macro.spice
.include benches/lib/idle_ports.spice

.control
option reltol=1e-5

* every code with the core disabled, as during the search
* Each line gives the code and the comparator's input margin, positive where
* the replica drop lies below the trip point and the search keeps the bit.
setplot const
let high = 0
op
let const.high = v(vdd_lv)
destroy
setplot const
let k = 0
while k < 32
  let bit0 = (k % 2) * high
  let bit1 = (floor(k / 2) % 2) * high
  let bit2 = (floor(k / 4) % 2) * high
  let bit3 = (floor(k / 8) % 2) * high
  let bit4 = (floor(k / 16) % 2) * high
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  op
  let margin = (v(ref_p) - v(ref_n)) - (v(sense_p) - v(sense_n))
  let drop = v(vdd) - v(rep_c)
  echo "trial $&const.k $&margin $&drop"
  destroy
  setplot const
  let k = k + 1
end
.endc

.end
