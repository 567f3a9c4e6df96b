replica drop at every code

.include cells/dowqcal.spice
.include benches/lib/code_staircase_fixture.spice

* core disabled, as during the search
venable en 0 0

.control
save time v(vdd) v(xdut.rep_c)
* The stop time is the fixture's first_slot plus 32 slots.
tran 1p 1480n 0 100p
let drop = v(vdd) - v(xdut.rep_c)

* each code at the end of its slot
let code = 0
while code < 32
  let sample = 200n + (code + 1) * 40n - 1n
  meas tran level find drop at=$&sample
  echo "sweep $&code $&level"
  let code = code + 1
end
.endc

.end
