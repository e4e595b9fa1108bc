* tutqo: top level, wiring and estimated wire loads

* analog part, with charge and buf_en as ports
* the collectors are brought out only so that a testbench can seed noise or
* set initial tank voltages; nothing of the macro drives them
.subckt tutqo_analog vdd vss en charge buf_en ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n

xcore c1p c1n b1p b1n e1 vt1 c2p c2n b2p b2n e2 vt2
+ c3p c3n b3p b3n e3 vt3 c4p c4n b4p b4n e4 vt4 vss tutqo_core

xtank c1p c1n b1p b1n vt1 c2p c2n b2p b2n vt2
+ c3p c3n b3p b3n vt3 c4p c4n b4p b4n vt4 vbb vtune band0 band1 vss tutqo_tank

xcoil c1p c1n c2p c2n c3p c3n c4p c4n vdd vss coil

xbias vdd vss en charge ibias det dref vtrip vbb vbn e1 e2 e3 e4 band0 band1 tutqo_bias

xdet vdd vss en c1p c1n c2p c2n c3p c3n c4p c4n vbn det dref tutqo_det

xcmp vdd vss en charge det vtrip vbn ready tutqo_cmp

xbuf vdd vss c1p c1n c2p c2n c3p c3n c4p c4n buf_en vbn outp outn tutqo_buf

* bias and control lines across the macro
xwdet det vss cap_cmim w=2.6u l=2.6u
xwdref dref vss cap_cmim w=2.6u l=2.6u
xwtrip vtrip vss cap_cmim w=2.6u l=2.6u
xwvbn vbn vss cap_cmim w=3.6u l=3.6u
xwvbb vbb vss cap_cmim w=3.6u l=3.6u
xwcharge charge vss cap_cmim w=2.6u l=2.6u
xwbufen buf_en vss cap_cmim w=2.6u l=2.6u
xwready ready vss cap_cmim w=2.6u l=2.6u
.ends tutqo_analog

* whole macro with the sequencer
.subckt tutqo vdd vss en clk ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n
xanalog vdd vss en charge buf_en ibias vtune band0 band1 outp outn ready
+ c1p c1n c2p c2n c3p c3n c4p c4n tutqo_analog
xseq clk en ready charge buf_en vdd vss tutqo_seq
.ends tutqo
