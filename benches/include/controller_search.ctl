* Move to the tester's conditions
* The search keeps the corner's process and this run's mismatch, at 27 C and 1.8 V
alter vdd dc = 1.8
alter vlogic dc = 1.8
alter vbias_rail dc = 1.8
option temp = 27
set level = 1.8

* Hold the register as a write of each through mode and code would leave it
* Reset stays released through the operating points
alter @vrst_n[pwl] = [ 0 1.8 1 1.8 ]
foreach bit run force_set force_clear bias_en sel1 trim0 trim1 trim2
  alter rhold_{$bit} = 100
end
alter vhold_run dc = 0
alter vhold_bias_en dc = 1.8

* Sweep the code in each through mode
foreach channel 0 1
  let hold_set = 1.8*(1 - $channel)
  let hold_clear = 1.8*$channel
  alter vhold_force_set dc = $&hold_set
  alter vhold_force_clear dc = $&hold_clear
  alter vhold_sel1 dc = $&hold_clear
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let sweep_code = 4*$b2 + 2*$b1 + $b0
        set sweep_name = "$&sweep_code"
        let line0 = $b0*1.8
        let line1 = $b1*1.8
        let line2 = $b2*1.8
        alter vhold_trim0 dc = $&line0
        alter vhold_trim1 dc = $&line1
        alter vhold_trim2 dc = $&line2
        ac dec 40 1e6 3e9
        wrdata search_ch{$channel}_code$sweep_name v(test_out)
        destroy all
      end
    end
  end
end

* Pick the code
* A missing trim.raw leaves trim_code undefined, which stops the run
shell PYTHONPATH=$ROOT python3 -m measure.trim .
load trim.raw
set trim_code = "$&trim_code"
set trim_bit0 = "$&trim_bit0"
set trim_bit1 = "$&trim_bit1"
set trim_bit2 = "$&trim_bit2"
echo "code = $trim_code"
destroy all

* Return to the corner and open the holds
alter vdd dc = $supply_value
alter vlogic dc = $supply_value
alter vbias_rail dc = $supply_value
option temp = $temperature_value
set level = $supply_value
foreach bit run force_set force_clear bias_en sel1 trim0 trim1 trim2
  alter rhold_{$bit} = 1e12
end
alter @vrst_n[pwl] = [ 0 0 2n 0 2.1n $level ]

* Write normal mode at the code
set write_bits = ( 0 0 $trim_bit2 $trim_bit1 $trim_bit0 )
.include $ROOT/benches/include/controller_write.ctl
