LDO output capacitor: capacitance from VOUT to VSS at 1 MHz

.include ../netlist/ldo_output_cap.spice

* VOUT held at 1.2 V through a 1 kohm source, so the pole of about 200 pF
* sits near 0.8 MHz
vsource in 0 dc 1.2 ac 1
rsource in vout 1k
xcap vout 0 ldo_output_cap

.save v(vout)

.control
set num_threads=1
ac dec 20 100k 10meg

* A failed measure keeps the value set here, and voids the run below.
let vout_re = -1
let vout_im = 1
meas ac vout_re find vr(vout) at=1e6
meas ac vout_im find vi(vout) at=1e6
if vout_re lt 0 | vout_im ge 0
  echo "error: the response at 1 MHz was not measured"
  quit 1
end

* The admittance at VOUT is (1/v(vout) - 1)/R for a 1 V drive. Its real
* part must stay small beside its imaginary part, or the cell is no
* capacitor.
let omega = 2 * pi * 1e6
let magnitude = vout_re^2 + vout_im^2
let conductance = (vout_re / magnitude - 1) / 1e3
let susceptance = -vout_im / magnitude / 1e3
if abs(conductance) gt 0.01 * susceptance
  echo "error: VOUT does not see a capacitance"
  quit 1
end

let capacitance_pf = susceptance / omega * 1e12
echo "capacitance_pf = $&capacitance_pf"
.endc

.end
