# A lock-range run read an empty .spiceinit

**Seen.** A CI run of commit 1151081 on the CI machine failed the lockrange
bench at ss and 1.6 GHz: `low_survey0.txt` began with numbers where the
vector names belong, so the waveform reader stopped on it (`header does not
start with 'time'`). The same bench passed at every other corner and in the
clean-clone run of a9a8301 on this machine.

**Cause.** The lock-edge runs go two at a time in one run folder, and each
run wrote the folder's `.spiceinit` again just before starting ngspice.
`Path.write_text` truncates the file and then writes it, so an ngspice that
started between the two steps of the other thread's write read an empty
`.spiceinit`: no `wr_vecnames` (hence no header line), and no
`num_threads=1` either. How often this happens depends on the machine's
timing, which is why it showed on the CI machine alone.

**Fix.** `alnyx.spice.write_spiceinit` leaves a whole, current file alone and
otherwise writes a copy under its own name and renames it over the old one,
so a starting ngspice sees the old file or the new one, never a part. Both
writers (`run_deck` and the lock-edge runs) use it. `tests/test_spice.py`
reads the file while two threads keep rewriting it; the old in-place write
fails that test and the new one passes.
