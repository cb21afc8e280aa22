# Control logic

The control logic starts the loop, picks its band and pump current, watches lock, trims the output duty cycle and runs the bandwidth self-test. It is synthesisable SystemVerilog under `rtl/`, one module a file, under the top `altone_logic`. Everything runs on ref_clk except the Gray-coded feedback counter and the `p` register (fb_clk) and the calibration counter (clk4, the divider's second cell at a quarter of the oscillator frequency).

## Ports of altone_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 300 MHz reference |
| fb_clk | in | 1 | divider output |
| clk4 | in | 1 | oscillator over four, counted during the gain calibration |
| reset | in | 1 | asynchronous, active high |
| cmp | in | 1 | comparator `cmpp`, high when the output duty is above 50 % |
| reg_write | in | 1 | register write strobe, sampled on ref_clk |
| reg_address | in | 4 | register address |
| reg_write_data | in | 16 | write data |
| reg_read_data | out | 16 | read data of `reg_address`, registered |
| start | out | 1 | ring start and bias start-up, high in reset |
| cal | out | 1 | pump holds vctrl at vmid |
| kv | out | 2 | vmid + 60 mV (kv0) or vmid - 60 mV (kv1) |
| band | out | 4 | load bank code |
| icp | out | 4 | pump current, 15 + 5 icp uA |
| p | out | 5 | divider program word, registered on fb_clk |
| code_up, code_dn | out | 4, 4 | corrector legs from the signed trim code |
| cmpclk | out | 1 | comparator clock, ref_clk / 8 |
| swap | out | 1 | comparator input swap, changes only while cmpclk is low |
| lock | out | 1 | loop in lock |
| ready | out | 1 | sequence done, mission clock usable |
| loss_of_lock, cal_fail, dcc_fail, reg_error | out | 1 each | status flags, also in STATUS |

## Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | n<4:0>, test_mode<5>, tone<6> (0 for 1 MHz, 1 for 20 MHz), band_override<7>, icp_override<8> | n = 16 |
| 0x1 | OVERRIDE | rw | band<3:0>, icp<7:4> | 0, 3 |
| 0x2 | TONE0_B | rw | digits of b, bits 15:0 | 1 MHz setting |
| 0x3 | TONE0_SHIFT | rw | digits of b, bits 23:16 in <7:0>, coefficient shift <10:8>, MASH shift <14:11> | 1 MHz setting |
| 0x4 | TONE0_AMPLITUDE | rw | amplitude<14:0> | 10000 |
| 0x5 to 0x7 | TONE1_B, TONE1_SHIFT, TONE1_AMPLITUDE | rw | as 0x2 to 0x4 | 20 MHz setting |
| 0x8 | STATUS | ro | lock<0>, loss_of_lock<1>, cal_fail<2>, dcc_fail<3>, ready<4>, reg_error<5>, band<9:6>, icp<13:10> | 0 |
| 0x9 | CAL_COUNT | ro | signed clk4 count difference of the gain calibration | 0 |
| 0xA | TRIM | ro | applied code<4:0>, direct code<9:5>, swapped code<14:10>, signed | 0 |
| 0xB | CLEAR | wo | writing 1 clears loss_of_lock<1> and reg_error<5> | |

A write that would break the running loop is refused, the register keeps its value and reg_error is set: N outside 11 to 16 in mission mode, test mode with N other than 16, and tone digits that give no oscillation (b of zero or less, or a b of 4 or more).
