# Loop bench: settling run starts 0.3 ns behind lock

The settling run places its first compared divider edge 2 ns behind its reference edge, PHASE_ERROR (1 ns) more than LEAD, and Loop bench: CPU of the sign and settling runs (section 5.4) took this for a phase error of 1 ns. The modulator's words from reset begin with four words of 23 before they carry the fraction. Over the lock window its commanded ratios, summed from the first compared edge, run 2.28 oscillator cycles (0.77 ns) short of 23.76 a cycle, so the oscillator's phase starts only 0.30 ns behind its place in lock. The quantization-corrected detector error puts the start at 298 ps in the run of `signoff sim signoff/clkgen.toml loop --corner tt` on commit 7e1ee0c and at 315 ps in the same run at fast on commit 8b21a89 (schematic). The words come from the logic alone and were the same at tt and fast.

The lock rows and model_agreement read the tail of this start. Copies of the tt run's settling deck with the oscillator's initial phase and the detector's enable moved together gave the figures below (Loop bench: CPU of the sign and settling runs, section 6.2).

| Start at tt (ps behind lock) | Settled frequency error (ppm) | Model against transistors (%) |
|---|---|---|
| 7 | 0.64 | 9.9 |
| 298 (bench) | 5.52 | 11.6 |
| -710 | 11.66 | 13.8 |
| 1025 | 18.59 | 22.9 |

The frequency error follows the start at 0.0174 ppm a ps. A start 1 ns behind lock misses the 10 ppm of lock and lock_tt and the 20 % of model_agreement at tt, and a start in lock gives under 1 ppm in any 1.5 us window from 0.5 us on.

No fix is made. The bench keeps its start, so its figures are unchanged, and the comments on PHASE_ERROR and in settling_deck now say where the start lies. Which start the rows should measure, the bench's 0.3 ns, a stated phase error or lock, is open.
