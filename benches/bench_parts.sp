* bench parts around nampulse_top: reference current, bias pin and transmit load
* reference current with a 10 Mohm source resistance
* It runs from VDD and loses its 20 uA over the last 0.1 V of compliance, so a dead bias cannot drive IREF past the supply.
bref_src 0 iref I = 20e-6 * min(1, max(0, (v(vdd) - v(iref)) / 0.1))
rref_src iref 0 10meg

* bias pin
vbias_src vbias_drv 0 0.9
rbias_src vbias_drv vbias 1k

* pull-up and Butterworth-Van Dyke element at 15 MHz
rpull VTX txd 500
c0_piezo txd 0 10p
rm_piezo txd piezo_m1 200
lm_piezo piezo_m1 piezo_m2 8.4u
cm_piezo piezo_m2 0 13.4p
