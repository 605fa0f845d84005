Fine array: each bit's conductance against one coarse unit, with VOUT held at 1.2 V

.include ../netlist/ldo_pass_unit.spice
.include ../netlist/ldo_fine_array.spice

.param vdd=1.8

* supply, control lines from flop outputs, VOUT held by the loop
vvin vin 0 {vdd}
vhigh high_source 0 {vdd}
rhigh high_source high 100

* one array for each bit alone, one with every bit off
xbit0 high 0 0 0 0 0 0 vin out0 0 ldo_fine_array
vhold0 out0 0 1.2
xbit1 0 high 0 0 0 0 0 vin out1 0 ldo_fine_array
vhold1 out1 0 1.2
xbit2 0 0 high 0 0 0 0 vin out2 0 ldo_fine_array
vhold2 out2 0 1.2
xbit3 0 0 0 high 0 0 0 vin out3 0 ldo_fine_array
vhold3 out3 0 1.2
xbit4 0 0 0 0 high 0 0 vin out4 0 ldo_fine_array
vhold4 out4 0 1.2
xbit5 0 0 0 0 0 high 0 vin out5 0 ldo_fine_array
vhold5 out5 0 1.2
xbit6 0 0 0 0 0 0 high vin out6 0 ldo_fine_array
vhold6 out6 0 1.2
xoff 0 0 0 0 0 0 0 vin out_off 0 ldo_fine_array
vhold_off out_off 0 1.2

* coarse unit on and off
xunit high vin out_unit 0 ldo_pass_unit
vhold_unit out_unit 0 1.2
xunit_off 0 vin out_unit_off 0 ldo_pass_unit
vhold_unit_off out_unit_off 0 1.2

.control
set num_threads=1
save vhold0#branch vhold1#branch vhold2#branch vhold3#branch vhold4#branch vhold5#branch vhold6#branch vhold_off#branch
save vhold_unit#branch vhold_unit_off#branch
save xbit0.drain0 xbit1.drain1 xbit2.drain2 xbit3.drain3 xbit4.drain4 xbit5.drain5 xbit6.drain6
tran 10n 2u

* currents into VOUT
meas tran current0 avg i(vhold0) from=1u to=2u
meas tran current1 avg i(vhold1) from=1u to=2u
meas tran current2 avg i(vhold2) from=1u to=2u
meas tran current3 avg i(vhold3) from=1u to=2u
meas tran current4 avg i(vhold4) from=1u to=2u
meas tran current5 avg i(vhold5) from=1u to=2u
meas tran current6 avg i(vhold6) from=1u to=2u
meas tran current_off avg i(vhold_off) from=1u to=2u
meas tran current_unit avg i(vhold_unit) from=1u to=2u
meas tran current_unit_off avg i(vhold_unit_off) from=1u to=2u

* switch drains
meas tran drain0 avg v(xbit0.drain0) from=1u to=2u
meas tran drain1 avg v(xbit1.drain1) from=1u to=2u
meas tran drain2 avg v(xbit2.drain2) from=1u to=2u
meas tran drain3 avg v(xbit3.drain3) from=1u to=2u
meas tran drain4 avg v(xbit4.drain4) from=1u to=2u
meas tran drain5 avg v(xbit5.drain5) from=1u to=2u
meas tran drain6 avg v(xbit6.drain6) from=1u to=2u

* Each bit and the unit are taken as the current step that switching them on
* makes, so the leakage of the bits left off drops out of the ratio.
let unit_step = current_unit - current_unit_off
let fine_sum = 0
let ratio_errors = vector(7)
let switch_shares = vector(7)

* bit 0, 128 strips
let bit0_step = current0 - current_off
let fine_sum = fine_sum + bit0_step
let bit0_ratio_error_pct = 100 * (bit0_step / unit_step * 128 - 1)
let bit0_switch_share_pct = 100 * (@vvin[dc] - drain0) / (drain0 - 1.2)
let ratio_errors[0] = bit0_ratio_error_pct
let switch_shares[0] = bit0_switch_share_pct
echo "bit0_ratio_error_pct = $&bit0_ratio_error_pct"
echo "bit0_switch_share_pct = $&bit0_switch_share_pct"

* bit 1, 64 strips
let bit1_step = current1 - current_off
let fine_sum = fine_sum + bit1_step
let bit1_ratio_error_pct = 100 * (bit1_step / unit_step * 64 - 1)
let bit1_switch_share_pct = 100 * (@vvin[dc] - drain1) / (drain1 - 1.2)
let ratio_errors[1] = bit1_ratio_error_pct
let switch_shares[1] = bit1_switch_share_pct
echo "bit1_ratio_error_pct = $&bit1_ratio_error_pct"
echo "bit1_switch_share_pct = $&bit1_switch_share_pct"

* bit 2, 32 strips
let bit2_step = current2 - current_off
let fine_sum = fine_sum + bit2_step
let bit2_ratio_error_pct = 100 * (bit2_step / unit_step * 32 - 1)
let bit2_switch_share_pct = 100 * (@vvin[dc] - drain2) / (drain2 - 1.2)
let ratio_errors[2] = bit2_ratio_error_pct
let switch_shares[2] = bit2_switch_share_pct
echo "bit2_ratio_error_pct = $&bit2_ratio_error_pct"
echo "bit2_switch_share_pct = $&bit2_switch_share_pct"

* bit 3, 16 strips
let bit3_step = current3 - current_off
let fine_sum = fine_sum + bit3_step
let bit3_ratio_error_pct = 100 * (bit3_step / unit_step * 16 - 1)
let bit3_switch_share_pct = 100 * (@vvin[dc] - drain3) / (drain3 - 1.2)
let ratio_errors[3] = bit3_ratio_error_pct
let switch_shares[3] = bit3_switch_share_pct
echo "bit3_ratio_error_pct = $&bit3_ratio_error_pct"
echo "bit3_switch_share_pct = $&bit3_switch_share_pct"

* bit 4, 8 strips
let bit4_step = current4 - current_off
let fine_sum = fine_sum + bit4_step
let bit4_ratio_error_pct = 100 * (bit4_step / unit_step * 8 - 1)
let bit4_switch_share_pct = 100 * (@vvin[dc] - drain4) / (drain4 - 1.2)
let ratio_errors[4] = bit4_ratio_error_pct
let switch_shares[4] = bit4_switch_share_pct
echo "bit4_ratio_error_pct = $&bit4_ratio_error_pct"
echo "bit4_switch_share_pct = $&bit4_switch_share_pct"

* bit 5, 4 strips
let bit5_step = current5 - current_off
let fine_sum = fine_sum + bit5_step
let bit5_ratio_error_pct = 100 * (bit5_step / unit_step * 4 - 1)
let bit5_switch_share_pct = 100 * (@vvin[dc] - drain5) / (drain5 - 1.2)
let ratio_errors[5] = bit5_ratio_error_pct
let switch_shares[5] = bit5_switch_share_pct
echo "bit5_ratio_error_pct = $&bit5_ratio_error_pct"
echo "bit5_switch_share_pct = $&bit5_switch_share_pct"

* bit 6, 2 strips
let bit6_step = current6 - current_off
let fine_sum = fine_sum + bit6_step
let bit6_ratio_error_pct = 100 * (bit6_step / unit_step * 2 - 1)
let bit6_switch_share_pct = 100 * (@vvin[dc] - drain6) / (drain6 - 1.2)
let ratio_errors[6] = bit6_ratio_error_pct
let switch_shares[6] = bit6_switch_share_pct
echo "bit6_ratio_error_pct = $&bit6_ratio_error_pct"
echo "bit6_switch_share_pct = $&bit6_switch_share_pct"

* worst bits, off current
let ratio_error_max_pct = vecmax(abs(ratio_errors))
let switch_share_max_pct = vecmax(switch_shares)
let off_current_na = current_off * 1e9
echo "ratio_error_max_pct = $&ratio_error_max_pct"
echo "switch_share_max_pct = $&switch_share_max_pct"
echo "off_current_na = $&off_current_na"

* The step from fine code 127 to one more coarse unit with the fine code at
* zero, in fine units. It is 1 for exact bits and below 0 where the code is
* not monotonic at a coarse boundary.
let boundary_step_fine = 128 * (unit_step - fine_sum) / unit_step
echo "boundary_step_fine = $&boundary_step_fine"
.endc

.end
