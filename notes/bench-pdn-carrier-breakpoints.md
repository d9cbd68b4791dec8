# pdn and pdncar: the carrier's pulse sources set the time step, and CI took 39 minutes

- Failed: CI on a clean clone of db26987 took 39 minutes against 30: pdn (a burst, then 300 ns of power-down at
  ff_hot) ran 1634 s and the faults (524 s) came after it; pdncar ran 762 s.
- Cause, from pdn's raw file and short runs by hand (ff_hot, EN low, carrier on, 40 ns from the operating point):
  - A pulse source puts four breakpoints in each carrier period, and ngspice cuts the step to a tenth after
    each one. The power-down parts of pdn took about 1,570 points every 25 ns, 26 a period, with nothing in
    the macro switching; 41,000 of pdn's 49,845 points were spent that way.
  - The sequencer's 74 cells (18 flip-flops, about 940 PSP devices) cost 83 % of each iteration: 50.9 s for the
    40 ns with them, 8.7 s with the sequencer taken out (8,294 and 8,314 iterations).
- Fix: the same trapezoid (0 to 0.5 V, 30 ps edges) written as a B source through a `.func`, which sets no
  breakpoints. Against the pulse sources it differs by under 1e-13 V over 5 ns. The time step is then set by the
  truncation error, and trtol goes from 7 to 20. pdn at ff_hot, run by hand from CI's run folder, with 4 to 7
  other jobs on the machine:

  | carrier, trtol | time points | iterations | seconds | idd_ua |
  |---|---|---|---|---|
  | pulse sources, 7 (CI) | 49,845 | about 188,000 | 1634 (12 jobs on 8 cores) | 1.90637 |
  | B source, 7 | 30,814 | 153,487 | 949 | 1.90584 |
  | B source, 20 | 12,920 | 65,512 | 424 | 1.90922 |
  | B source, 20, the committed deck (`signoff sim signoff/classe_pa.toml pdn --corner ff_hot`) | 12,940 | | 399 | 1.90271 |

  The last two are the same circuit written two ways (the carrier through an extra B source in the first), so
  0.3 % is the spread that trtol 20 leaves in this figure.

- pdncar with the same change (`signoff sim signoff/classe_pa.toml pdncar --corner ff_hot`): 6,097 points in
  164 s, window w1 1.8612 uA and w2 1.8688 uA, against 28,730 points in 762 s and 1.86651 / 1.86668 uA in CI.
- Not taken:
  - A tanh-shaped carrier (tanh of a sine, the same swing and about the same edges) read 16 % more current over
    the first 31 ns from the operating point (2.864 against 2.465 uA). The shape is part of the stimulus, so the
    trapezoid stays.
  - A 10 ps step bound in the burst (5 ps today) gave the same stress figures at ff_cold and pout 0.04 to
    0.06 dB lower at ss_hot and ss_cold, for 480 s against 578 s at ff_cold (by hand, loads not equal).
- Also: the configurations now run with one job a core (7 + 1 + 1, see the Makefile): pa at tt took 70 s in CI
  with twelve jobs and 40 s alone. The model bench now runs its pa deck beside its block benches.
- In CI (clean clone of 2022966, 24 minutes in all): pdn 8.1 minutes, idd_ua 1.9053; pdncar 2.6 minutes, 1.8736;
  the bursts, 10.1 minutes at most, are now the longest runs, and the faults took 5.3 minutes after the rows.
- A second clean-clone CI on ebfd1cd (the same circuits, 22 minutes): pdn 7.1 minutes, 1.9034 uA; pdncar 1.8759
  uA. Every other figure of the two runs is equal; these two moved by 0.1 %, inside the spread above (Magic's
  extraction of the same drawing wrote its coupling capacitors differently in the two builds).
- A third on eebf6ba (the same circuits; 31 minutes, its benches 1.4 to 1.7 times slower than in the run before it):
  pdn 10.5 minutes, 1.9066 uA; pdncar 1.8648 uA, 0.6 % under ebfd1cd's and over the 0.3 % spread above. Its cause
  was not looked into; the row's margin is 3.1 uA.
