# Floating top plates at the default tolerance

## What was seen

A scratch deck of eight conversions on the real capacitor DAC at tt, with the double-tail comparator, decided 4 of the 40 strobes whose plates held -0.25 unit (about -5.6 mV) the wrong way at reltol 1e-3, so s = 0 would have read +1. The same deck at reltol 1e-4 decided all 40 right, and the trip points of the five DAC states moved by up to 6 mV between the two tolerances (tt, last decision of s = +1: +4.25 mV against -1.24 mV). At 1e-5 the trip points agreed with 1e-4 within 0.4 mV. The comparator alone, with its inputs held by sources, tripped within 0.1 mV at either tolerance.

The dotproduct sweep at tt (`signoff sim signoff/sylmac.toml dotproduct --corner tt`, at the committed VREF of 0.448 V) read s = -5, -4 and +13 one code apart between the two tolerances, and took 254 s at 1e-3 against 466 s at 1e-4.

## Cause

The top plates are held only by capacitors between SAMPLE opening and the end of the conversion. ngspice accepts each time point once the node voltages move by less than reltol times the node's level, 1.8 mV at 1e-3, and the charge that such an error leaves on a floating node is never restored. Over the hundreds of time points of a strobe the plates drift by several millivolts, which is as much as the quarter-unit offset plate.

## Fix

The decks that judge a decision or a step on the floating plates to a millivolt run at reltol 1e-4: the comparator offset run, the lsb and cdac benches, sign_mismatch and latency. The offset run and the lsb bench took no longer at 1e-4. The dotproduct, function, ripple, power, standby and readback benches stay at 1e-3, because at 1e-4 they take about 1.8 times as long and the CI time would pass its limit. Their rows hold at either tolerance at tt, but a code at a threshold can differ by one between the two.
