.subckt rx_pad pad_p pad_n in_p in_n vcc vdd gnd

* esd
xesd_up_p vcc pad_p gnd diodevdd_2kv
xesd_dn_p vcc pad_p gnd diodevss_2kv
xesd_up_n vcc pad_n gnd diodevdd_2kv
xesd_dn_n vcc pad_n gnd diodevss_2kv

* termination
xterm_p pad_p cm gnd rppd w=10u l=1.7u b=0      ; 50 ohm, 10u wide for the ESD and signal current
xterm_n pad_n cm gnd rppd w=10u l=1.7u b=0

* common mode at 0.8 vcc, which keeps the ctle input pair's vce under 1.4 V at ff_cold
xdiv_top vcc cm gnd rppd w=1u l=7.4u b=0         ; 2k, 0.25 mA keeps the ctle base currents to a few mV of offset
xdiv_bot cm gnd gnd rppd w=1u l=30.5u b=0        ; 8k
xdecap cm gnd cap_cmim w=36u l=36u               ; 1.9 pF, ac ground for the termination above 1 GHz
xwire_cm cm gnd cparasitic c=5f

* link to the ctle
* a subcircuit cannot join two ports, so the pad reaches in_p through 5 ohm of wide rppd, which also serves as a cdm resistor
xlink_p pad_p in_p gnd rppd w=40u l=0.5u b=0     ; short against the ctle's 95 fF input
xlink_n pad_n in_n gnd rppd w=40u l=0.5u b=0
xwire_p in_p gnd cparasitic c=5f
xwire_n in_n gnd cparasitic c=5f

.ends rx_pad
