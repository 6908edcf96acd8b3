# Presence chain running with no input

## What failed

In the stopped-input deck at ff and 1.6 GHz, the receiver and divider beside the driven pair, whose pads are held at mid-rail from the start, gave PRESCK edges at 203.9, 212.7, 332.2, 341.3 and 341.7 ns although its divide-by-two never moved. A window of 16 REFCLK cycles from 200 ns holds five of them, so the logic would have read a clock that is not there, and presence_wrong was 5 there (the other readings of that run were right).

## Cause

A TSPC stage output floats while the stage's clock is low. The operating point of a chain that has never been clocked leaves these nodes at intermediate levels (q16 at 1.12 V at 1.89 V), and they drift. A stage whose clock rests near mid-rail conducts in both phases and its three nodes then form an inverting ring, so it runs by itself and drives the stages after it. In silicon the same state follows a clock loss, because the floating nodes leak towards mid-rail within milliseconds.

## Fix

Every stage output (q4 to q64 and the Gray flop's output) has a weak keeper, a feedback inverter of 0.42/1 um devices driven from the output's own static inverter, which the stage's 0.84 um devices override. The same undriven chain at ff then shows no edge on any node in 400 ns. The presence runs that followed the fix are in the note on the presence divider.
