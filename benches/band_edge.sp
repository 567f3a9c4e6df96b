band edge, 50 GHz RF against a 34 GHz LO, code held at each corner's calibrated code

.include cells/dowqcal.spice

* code held, no search
* Each corner holds the code that calibration picks at that corner instead of
* searching for it, so that the band edge costs a convert_fixed run and not a
* convert run. The table below is the one place that holds those codes.

* calibrated code of each corner
* The codes are those that `signoff sim signoff/dowqcal.toml calibrate --corner C`
* printed at each corner on commit be3a920. Rerun calibrate at every corner and
* change the codes whenever the signal path, the DAC or the trim changes.
* A deck sees no corner name, so a row is found by vdd and temperature. A corner
* that no row or more than one row matches stops the run with an error, and
* measure.post checks that the row found names the corner that signoff ran and
* that the code nodes hold its code. Write a negative value in parentheses,
* because compose reads "27 -20" as 7.
.csparam table_vdd={vdd}
.control
set table_corner = ( tt   slow_cold  slow_hot  fast_cold )
compose table_supply       values 3.3  3.15       3.15      3.45
compose table_temperature  values 27   (-20)      85        (-20)
compose table_code         values 11   17         9         14

* corner's row
let temperature = $temp
let matches = 0
let row = 0
foreach name $table_corner
  if abs(table_supply[row] - table_vdd) < 0.001 & abs(table_temperature[row] - temperature) < 0.1
    let matches = matches + 1
    let held_code = table_code[row]
    set held_corner = $name
  end
  let row = row + 1
end
if matches <> 1
  echo "error: band_edge: $&matches rows of the code table match vdd $&table_vdd V at $temp C"
  quit 1
end

* code into the fixture
echo "code table: corner $held_corner, code $&held_code"
echo "code = $&held_code"
alterparam fixed_code = $&held_code
reset
.endc

.include benches/lib/held_code_convert.spice

* band edge tones
* Set after the fixture, whose driven ports hold 42 and 30 GHz, because the
* last .param wins.
.param rf_hz=50g lo_hz=34g

.end
