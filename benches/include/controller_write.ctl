* Write one word over the serial interface
* write_bits holds mode[1:0] then trim[2:0]; each bit is set 10 ns ahead of its sclk edge at
* 12, 32, 52, 72 and 92 ns, and sle rises at 102.1 ns with no sclk edge after it
let write_level = $level
let write_bit4 = $write_bits[1]*write_level
let write_bit3 = $write_bits[2]*write_level
let write_bit2 = $write_bits[3]*write_level
let write_bit1 = $write_bits[4]*write_level
let write_bit0 = $write_bits[5]*write_level
alter @vsdi[pwl] = [ 0 0 2n 0 2.1n $&write_bit4 22n $&write_bit4 22.1n $&write_bit3 42n $&write_bit3 42.1n $&write_bit2 62n $&write_bit2 62.1n $&write_bit1 82n $&write_bit1 82.1n $&write_bit0 ]
alter @vsle[pwl] = [ 0 0 102n 0 102.1n $level 112n $level 112.1n 0 ]
