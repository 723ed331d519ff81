Output cycles counted on a reference edge
=========================================

The first locked run counted 9 output edges in one update while the phase settled normally. An output edge sat 3.8 ps after the reference edge that bounds the count, and a whole count of edges in [t_ref(k), t_ref(k+1)) jumps by one whenever an edge crosses that bound, which can happen in lock at any corner. The cycles of each update are now taken from the output's phase interpolated between its edges (``measure.cycles_per_update``), which gives 8.000 +-0.005 in lock, and lock needs the nearest whole number to be N.
