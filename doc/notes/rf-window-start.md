# Gain window one step short of 300 ns

The rf benches first saved data from 0.7 us with `.tran 2p 1u 0.7u`. ngspice keeps its first saved point one step after the start, so the file held 299.999 ns, and the measurement refused the 300 ns window (9 IF periods). The noise estimate's conversion transient failed the same way at tt.

- Cause: the saved span started exactly at the window's start.
- Fix: the transients save from 0.69 us, and the window is still cut as the last 300 ns. The power average keeps its 0.7 to 1 us span.
