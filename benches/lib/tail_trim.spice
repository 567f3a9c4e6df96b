* trimmed ideal tail

* An ideal tail on each side of the core, whose current the control block
* below trims until the load drop is 400 mV. Decks add the core, its bias and
* their own control block, which runs after this one.
itail_p tail_p 0 4m
itail_n tail_n 0 4m

.control
* trim the tail to 400 mV of load drop
let current = 8m
let pass = 0
while pass < 4
  let half = current / 2
  alter itail_p dc = $&half
  alter itail_n dc = $&half
  op
  let drop = v(vdd) - (v(if_p) + v(if_n)) / 2
  let current = current * 0.4 / drop
  let pass = pass + 1
  setplot const
end
.endc
