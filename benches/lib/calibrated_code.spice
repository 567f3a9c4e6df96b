* calibrated code of each corner

* A deck that holds the code that calibration picks, instead of searching for
* it, takes that code from the table below, the one place that holds it. The
* codes are those that `signoff sim signoff/dowqcal.toml calibrate --corner C`
* printed at each corner on commit be3a920, and `signoff sim crossings/crossings.toml
* calibrate --corner C --samples 0` at each crossing on commit 6651ecb
* (slow_devices_fast_passives) and on the damped inputs (the others). Rerun
* calibrate at every corner and crossing and change the codes whenever the
* signal path, the DAC or the trim changes.
* A deck sees no corner name, so a row is found by vdd, temperature and the
* parameter crossing, which only the corners of crossings/crossings.toml set.
* A corner that no row or more than one row matches stops the run with an
* error, and measure.post checks that the row found names the corner that
* signoff ran and that the code nodes hold its code. Write a negative value in
* parentheses, because compose reads "27 -20" as 7. Decks include this file
* ahead of the control block that runs their analysis, since it sets fixed_code
* and resets the circuit.
.param crossing=0
.csparam table_vdd={vdd}
.csparam table_crossing={crossing}
.control
set table_corner = ( tt slow_cold slow_hot fast_cold slow_cold_high fast_hot_low slow_devices_fast_passives fast_devices_slow_passives fast_hot_high )
compose table_supply       values 3.3  3.15  3.15 3.45  3.45  3.15 3.15  3.45 3.45
compose table_temperature  values 27   (-20) 85   (-20) (-20) 85   (-20) 85   85
compose table_crossing_of  values 0    0     0    0     1     2    3     4    5
compose table_code         values 11   17    9    14    13    9    19    5    6

* corner's row
let temperature = $temp
let matches = 0
let row = 0
foreach name $table_corner
  if abs(table_supply[row] - table_vdd) < 0.001 & abs(table_temperature[row] - temperature) < 0.1 & table_crossing_of[row] = table_crossing
    let matches = matches + 1
    let held_code = table_code[row]
    set held_corner = $name
  end
  let row = row + 1
end
if matches <> 1
  echo "error: calibrated code: $&matches rows of the code table match vdd $&table_vdd V at $temp C"
  quit 1
end

* code into the fixture
echo "code table: corner $held_corner, code $&held_code"
echo "code = $&held_code"
alterparam fixed_code = $&held_code
reset
.endc
