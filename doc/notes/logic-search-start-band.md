# logic: the band output showed a stale code for one cycle at the start of a search

Once `band` left the sequencer through a flop, `start_twice` showed the band going from the aborted search's
last code to 0 and back for one cycle at the start of the new search. The sequencer's flop took the search's
band in its first SEARCH cycle, but the search only sets code 0 on the edge that takes `search_go`, so for one
cycle the output held whatever code the last search had left behind (15 when START cut the count of code 15).
The oscillator's bank switched to that code for 10 ns.

The sequencer now keeps the band in use, and `hold` high, in the cycle where `search_go` is high, and takes the
search's band and `hold` from the next one. The combinational output before had the same one-cycle blip.
