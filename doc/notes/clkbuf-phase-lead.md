# clkbuf: phase lead of the self-bias

## Design

Each input of the clock buffer is AC-coupled by a 53 fF MIM capacitor and biased by an 81 kohm resistor from the inverter output back to its gate. The high-pass corner is 37 MHz at tt (36 MHz at ss, 44 MHz at ff), so the trip point follows 10 MHz supply ripple.

## What failed

At ff the testbench reported a delay of 3307 ps from the input crossing to OUT at 300 MHz, which is more than one period.

## Cause

The output of the input inverter swings from rail to rail. Through the bias resistor it injects a triangle of about 130 mV into the gate, and this triangle is at its peak in the direction of the coming edge when the input crosses. The gate therefore crosses early, and at ff, 300 MHz and least ring swing the OUT edge comes before the input crossing. The measurement then found the edge of the next period. The lead grows with the period and falls with the ring swing, so the delay depends on the operating point.

| Corner | OUT delay, 400 MHz | OUT delay, 300 MHz | OUT delay, 300 MHz, 0.5 V swing | Replica TAP minus 400 MHz TAP |
|---|---|---|---|---|
| tt | 351 ps | 258 ps | 210 ps | 110 ps |
| ss | 492 ps | 446 ps | 450 ps | 48 ps |
| ff | 180 ps | 24 ps | -78 ps | 197 ps |

## Fix

The testbench now searches the output edge from 0.3 period before the input crossing, so a negative delay is reported as such. The lead itself is a property of the topology. Note that the replica instance sees 1.6 GHz, where the triangle is four times smaller, so the replica TAP lags the phase TAP outputs by 48 to 197 ps depending on corner. The sampler trim covers only about 17 ps, so the tracking sampler was moved to comparing stage delays on phase outputs alone, and the replica now serves only the presence samplers.

## Run that showed it

tb_clkbuf at ff, figure delay_out_300m_ps.
