# fault_circuit: swapped OTA inputs stopped the chain instead of moving a figure

- Failed: the first planted fault swapped the duty loop's OTA inputs (MPA on VF, MPB on VT). `signoff run
  signoff/classe_pa.toml --only faults`: bufstart_duty gave 57.98 % at ff_hot and 37.40 % at ff_cold, but no value
  at tt ("the duty still drifts at the end of the run"), ss_hot ("toggled 19 times only") and ss_cold ("toggled 0
  times only"): with positive feedback VC runs to an end, where the chain stops at ss. A run without a value is a
  crash, not a catch. The clean comparison run that followed (`--items=` empty) started the pa bench; stopped.
  A preset switch left on after drv_en (MNP2's gate on PON) was no fault at all: bufstart at ff_hot settled at
  44.5 %, the OTA overrides the 2 um switches.
- Fix: a slip that keeps the loop working and moves its target: the tap's lower leg RT2 drawn 47 um for 41.5 um.
