# Sampler bench: the drift runs stayed at the corner's temperature

## What failed

The first complete sampler bench run at tt (`signoff sim signoff/alnyx.toml sampler --corner tt`, schematic) stopped at its first run at -40 C with "free0: the run is at 27.0 C, not -40 C". The check is the resistor thermometer of the lock-edge decks, which reads the temperature back from a resistor with a known tempco.

## Cause

The lock-edge decks set the temperature with `.option temp` after including the corner header, and the header's own `.temp` line wins. The flop decks of the bench used the same override and were not checked.

## Fix

The lock-edge module writes a copy of the corner header with its single `.temp` line replaced, includes that copy in every deck of a run at another temperature, and stops if the header does not hold exactly one `.temp` line. The resistor thermometer stays in those decks as the check that the temperature took. The sampler bench's drift runs use it.
