* Ideal stand-in for the OTA in the bench tests: two gain stages of ideal elements with a
* known DC gain, two poles and a left-half-plane zero. The tests rewrite the .param line.
.param dut_gm1=1u dut_c1=159.155p dut_offset=0

.subckt ota INP INN OUT IBIAS VDD VSS

* supply current, 635 nA at 0.6 V
vbias VDD IBIAS 0
rsupply VDD VSS 1meg

* input offset
voffset INP sense {dut_offset}

* first stage, pole at 10 Hz
g1 VSS a sense INN {dut_gm1}
r1 a VSS 100meg
c1 a VSS {dut_c1}

* second stage, pole at 15 kHz and zero at 30 kHz
g2 VSS b a VSS 1u
rzero b n 5meg
r2 n VSS 5meg
c2 n VSS 2.12207p

* output about VDD/2
emiddle middle VSS VDD VSS 0.5
eout OUT middle b VSS 1
.ends ota
