Hoiru integrator amplifier loop gain
.option num_threads=1

* SUPPLY AND PINS
* The amplifier bias is the core's Iptat copy at this temperature, given here as a current because
* an AC operating point cannot hold the switched-capacitor core.
Vdd vdd 0 {vdd}
Vpd pd 0 0
Rpdb vdd pdb 1k
Cpdb pdb 0 100f
Vvref vref_src 0 {vref}
Rvref vref_src vref 10k
Bbias vdd ibias i=105n*(temper+273.15)/300.15

* AMPLIFIER AND ITS NETWORK
* Cint and Cy as in the integrator. The loop is broken at the amplifier input, where y is a large
* capacitance and the input a gate, and the inductor closes it for the operating point only.
Xamp vdd 0 pd pdb y_amp vref vctl ibias integrator_amp
Vinject y_amp y dc 0 ac 1
Lbreak vctl y 1e12
XCint1 y vctl cap_cmim w=23.2u l=23.2u
XCint2 y vctl cap_cmim w=23.2u l=23.2u
XCint3 y vctl cap_cmim w=23.2u l=23.2u
XCy1 y 0 cap_cmim w=22.14u l=22.14u
XCy2 y 0 cap_cmim w=22.14u l=22.14u
XCy3 y 0 cap_cmim w=22.14u l=22.14u
XCy4 y 0 cap_cmim w=22.14u l=22.14u

* CS1 IN PH1 AND THE VCO HOLD IN TRACK
Rph1b ph1b 0 1k
Rph2 ph2 0 1k
Rph2b vdd ph2b 1k
Xftoi vdd 0 y vdd ph1b ph2 ph2b ftoi
Rtrack vdd track 1k
Xvco vdd 0 pd pdb vctl vref track ff_open tail_open fptat vco

.control
ac dec 20 1 100meg
let loop = -v(y)/v(y_amp)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let amp_db = db(v(vctl)/v(y_amp))
meas ac dc_gain_db find amp_db at=1
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase when loop_db=0 fall=1
meas ac phase_dc find loop_phase at=1
let pm_deg = 180 + phase_ugf
* A loop whose gain starts near 180 degrees feeds back positively, and an amplifier railed at its
* operating point (under 20 dB) regulates nothing, so neither has a margin.
if abs(phase_dc) > 90
  let pm_deg = 0
end
if dc_gain_db < 20
  let pm_deg = 0
end
let ugf_khz = ugf/1e3
print dc_gain_db pm_deg ugf_khz
.endc
.end
