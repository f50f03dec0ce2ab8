# Skip rule armed at enable

The first cut of the clock gate set its skip flag whenever REQ was low with EN high. The comparator holds REQ low until its bias is up, so the flag was set at every enable, and the whole start-up ran at one cycle in two. It was found by reading the netlist, and the clock gate bench then showed it once REQ was made to rise 40 ns after the second enable: cycles 27 and 28 came out as 0 and 1 instead of 1 and 1.

The fix adds a latch that records REQ high with EN high. The flag is set only when REQ is low after that latch has been set, that is on the first fall of REQ after enable. The bench keeps the late REQ rise as a case.

Every figure in this note is from the schematic with estimated wire loads, from the bench runs that it names (`signoff sim` or plain ngspice on a copy of the bench deck where it says so).
