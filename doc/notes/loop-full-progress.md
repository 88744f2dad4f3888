# Loop-full bench: no partial results from stop and resume

The long closed-loop run writes its waveforms only at the end, so a run stopped by a time limit leaves nothing to measure. Writing them in pieces with `stop when time > ...` and `resume` in the .control section was tried on a 6 us RC deck in batch mode. The first stop condition fired again after every resume and the run never went past it, so the pieces held the same 2 us. The bench does not use stop and resume. It bounds the run by its stop time instead, chosen from the measured cost of about 4.7 CPU seconds for each simulated nanosecond of the whole deck at tt, and progress is read from the modulator's word log, which gains one line for each divider cycle.
