* Typed out by tools/trim_bank.py; change the script, not this file.
.subckt trim_bank TOP B0 B1 B2 B3 B4 S0 S1 S2 S3 S4 VSS

* Each unit is TOP, MIM, inner node a, switch, inner node b, MIM, VSS. The inner nodes are tied through rhigh to
* the bit's bias line S, which trim_bias holds at VSS when the bit is on and near VDD / 2 when it is off, so the
* capacitance depends on the code alone and not on charge left from standby.
* Bit k is 2^k units. Its switch and resistors are 2^k copies (m=) of the unit's own, not one wider device:
* a resistor's edge capacitance does not scale with its width, and a wider single device made the units of the
* large bits weigh up to 8 % more than the LSB, which broke the carry steps.

* BIT 0
xs0 na0 B0 nb0 VSS sg13_lv_nmos w=0.24u l=0.13u ; scaled with the unit, so the on resistance holds its RC
xra0 na0 S0 VSS rhigh w=0.5u l=20u ; about 50 kohm, a DC path for the inner node
xrb0 nb0 S0 VSS rhigh w=0.5u l=40u
xct0_0 TOP na0 cap_cmim w=1.88u l=1.88u ; the unit of every bit, sized with the ring for a span of 20 % on the drawn core
xcb0_0 nb0 VSS cap_cmim w=1.88u l=1.88u

* BIT 1
xs1 na1 B1 nb1 VSS sg13_lv_nmos w=0.24u l=0.13u m=2
xra1 na1 S1 VSS rhigh w=0.5u l=20u m=2
xrb1 nb1 S1 VSS rhigh w=0.5u l=40u m=2
xct1_0 TOP na1 cap_cmim w=1.88u l=1.88u
xct1_1 TOP na1 cap_cmim w=1.88u l=1.88u
xcb1_0 nb1 VSS cap_cmim w=1.88u l=1.88u
xcb1_1 nb1 VSS cap_cmim w=1.88u l=1.88u

* BIT 2
xs2 na2 B2 nb2 VSS sg13_lv_nmos w=0.24u l=0.13u m=4
xra2 na2 S2 VSS rhigh w=0.5u l=20u m=4
xrb2 nb2 S2 VSS rhigh w=0.5u l=40u m=4
xct2_0 TOP na2 cap_cmim w=1.88u l=1.88u
xct2_1 TOP na2 cap_cmim w=1.88u l=1.88u
xct2_2 TOP na2 cap_cmim w=1.88u l=1.88u
xct2_3 TOP na2 cap_cmim w=1.88u l=1.88u
xcb2_0 nb2 VSS cap_cmim w=1.88u l=1.88u
xcb2_1 nb2 VSS cap_cmim w=1.88u l=1.88u
xcb2_2 nb2 VSS cap_cmim w=1.88u l=1.88u
xcb2_3 nb2 VSS cap_cmim w=1.88u l=1.88u

* BIT 3
xs3 na3 B3 nb3 VSS sg13_lv_nmos w=0.24u l=0.13u m=8
xra3 na3 S3 VSS rhigh w=0.5u l=20u m=8
xrb3 nb3 S3 VSS rhigh w=0.5u l=40u m=8
xct3_0 TOP na3 cap_cmim w=1.88u l=1.88u
xct3_1 TOP na3 cap_cmim w=1.88u l=1.88u
xct3_2 TOP na3 cap_cmim w=1.88u l=1.88u
xct3_3 TOP na3 cap_cmim w=1.88u l=1.88u
xct3_4 TOP na3 cap_cmim w=1.88u l=1.88u
xct3_5 TOP na3 cap_cmim w=1.88u l=1.88u
xct3_6 TOP na3 cap_cmim w=1.88u l=1.88u
xct3_7 TOP na3 cap_cmim w=1.88u l=1.88u
xcb3_0 nb3 VSS cap_cmim w=1.88u l=1.88u
xcb3_1 nb3 VSS cap_cmim w=1.88u l=1.88u
xcb3_2 nb3 VSS cap_cmim w=1.88u l=1.88u
xcb3_3 nb3 VSS cap_cmim w=1.88u l=1.88u
xcb3_4 nb3 VSS cap_cmim w=1.88u l=1.88u
xcb3_5 nb3 VSS cap_cmim w=1.88u l=1.88u
xcb3_6 nb3 VSS cap_cmim w=1.88u l=1.88u
xcb3_7 nb3 VSS cap_cmim w=1.88u l=1.88u

* BIT 4
xs4 na4 B4 nb4 VSS sg13_lv_nmos w=0.24u l=0.13u m=16
xra4 na4 S4 VSS rhigh w=0.5u l=20u m=16
xrb4 nb4 S4 VSS rhigh w=0.5u l=40u m=16
xct4_0 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_1 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_2 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_3 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_4 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_5 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_6 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_7 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_8 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_9 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_10 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_11 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_12 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_13 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_14 TOP na4 cap_cmim w=1.88u l=1.88u
xct4_15 TOP na4 cap_cmim w=1.88u l=1.88u
xcb4_0 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_1 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_2 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_3 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_4 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_5 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_6 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_7 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_8 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_9 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_10 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_11 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_12 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_13 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_14 nb4 VSS cap_cmim w=1.88u l=1.88u
xcb4_15 nb4 VSS cap_cmim w=1.88u l=1.88u
.ends trim_bank
