* ============================================================================
* agreement_tone.spice    Whole circuit on held codes with one or two tones
* ============================================================================

* The including deck sets the two tones (emf and offset of each, from tone
* on) and the four codes code0 to code3, and includes spice/piestack.spice,
* spice/piestack_wires.spice and benches/include/calibrated.spice ahead of
* this file. The run's header sets flo and vdd.

* Reset source of calibrated.spice, which no logic reads here
.param treset = 1n

* Clock at 2fLO from the start
vclk   clk_src 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})

* The operating point leaves some baseband nodes near 0.2 V, charged by the
* gate leakage of the on switches, and that offset takes about 50 ns to
* decay once the LO runs. Starting them at ground lets the envelope rise
* from zero.
.ic v(bb0)=0 v(bb1)=0 v(bb2)=0 v(bb3)=0

* Tones above fLO, the second one off for a gain run
brf    rf_src 0 v = (time >= tone ? emf1*sin(2*pi*(flo+offset1)*(time-tone))
+                                 + emf2*sin(2*pi*(flo+offset2)*(time-tone)) : 0)

* Held codes, LSB first, through the 2 kohm of the logic's output buffers
.func bit(c, n) {floor(c/2**n) - 2*floor(c/2**(n+1))}
vtrim0  held0  0 {vdd*bit(code0, 0)}
vtrim1  held1  0 {vdd*bit(code0, 1)}
vtrim2  held2  0 {vdd*bit(code0, 2)}
vtrim3  held3  0 {vdd*bit(code0, 3)}
vtrim4  held4  0 {vdd*bit(code1, 0)}
vtrim5  held5  0 {vdd*bit(code1, 1)}
vtrim6  held6  0 {vdd*bit(code1, 2)}
vtrim7  held7  0 {vdd*bit(code1, 3)}
vtrim8  held8  0 {vdd*bit(code2, 0)}
vtrim9  held9  0 {vdd*bit(code2, 1)}
vtrim10 held10 0 {vdd*bit(code2, 2)}
vtrim11 held11 0 {vdd*bit(code2, 3)}
vtrim12 held12 0 {vdd*bit(code3, 0)}
vtrim13 held13 0 {vdd*bit(code3, 1)}
vtrim14 held14 0 {vdd*bit(code3, 2)}
vtrim15 held15 0 {vdd*bit(code3, 3)}
rtrim0  trim0  held0  2k
rtrim1  trim1  held1  2k
rtrim2  trim2  held2  2k
rtrim3  trim3  held3  2k
rtrim4  trim4  held4  2k
rtrim5  trim5  held5  2k
rtrim6  trim6  held6  2k
rtrim7  trim7  held7  2k
rtrim8  trim8  held8  2k
rtrim9  trim9  held9  2k
rtrim10 trim10 held10 2k
rtrim11 trim11 held11 2k
rtrim12 trim12 held12 2k
rtrim13 trim13 held13 2k
rtrim14 trim14 held14 2k
rtrim15 trim15 held15 2k

* Detector idle, as after calibration
rcmp_en cmp_en 0 2k
rstrobe strobe 0 2k
rsel0   sel0   0 2k
rsel1   sel1   0 2k
