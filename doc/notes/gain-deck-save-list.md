# Save list of the gain decks

## What failed

Two runs by hand of rf_ch1 and rf_ch2 at ss_cold, stretched to 2 us a tone to give a settled reference, grew to 9.7 GB each, and the kernel stopped one of them for want of memory. The transients of revision 903e396 kept every node of the circuit (about 700 vectors) and not the five that the deck saves, about 4 kB a saved time point. The rf_ch1 run of the step record at tt, which saves from 0.39 us, had reached 1.1 GB near its end, and CI runs six such runs and three of the model's transient of the analog top beside every other run.

## Cause

ngspice's `source` command drops the save list that a control block has given. The rf decks gave their `save` line first and then sourced `bench/tone_start.ngs` before each transient, so each transient saved everything. A short deck by hand showed it: `save` then `source` of a script that only echoes, then `tran`, kept 698 vectors; `source` then `save` then `tran` kept three.

## Fix

Each gain deck and the model's transient of the analog top give their save list after sourcing the resonator start, and the script says so. Saving changes no figure. The fix is in revision 605bd5e.
