* ==============================================================================
* bitline_cap.sp  Bit-line capacitance from the line's admittance
* ==============================================================================
* The capacitance is the imaginary part of the admittance that the bl source
* sees at the one frequency of the run.
.control
let c_ff = imag(-i(vbl)) / (2 * pi * real(frequency)) * 1e15
print c_ff
.endc
