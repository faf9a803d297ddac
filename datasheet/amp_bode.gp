# amp_bode.gp: the Bode plot of an amplifier's loop gain T (benches/loopgain.cir), the block's trace and the ideal
# reference's; the unity-gain frequency and the phase margin of the block's trace marked, the limits dashed.
# gnuplot -e "data='..'; out='..'; ttl='..'; view='..'; ugf=7e7; phu=-120; pm=60; fmin=1; fmax=1e9; ugflim=12e6; pmlim=60" amp_bode.gp
# data: index 0 the block's trace, index 1 the ideal's (first line its title, in quotes), then  freq_hz  mag_db  phase_deg
set terminal pngcairo size 680,560 font ",8" noenhanced
set output out
set multiplot layout 2,1 title ttl noenhanced
set logscale x
set xrange [fmin:fmax]
set format x "%.0s%c"
set mxtics 10
set grid
set key bottom left opaque box
set lmargin 10
set ylabel "|T| (dB)"
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead dt 3 lc rgb "#707070"
set arrow 2 from first ugflim, graph 0 to first ugflim, graph 1 nohead dt 2 lw 1.5 lc rgb "black"
set label 2 sprintf("ugf limit %g MHz", ugflim / 1e6) at first ugflim * 1.15, graph 0.08 left
set arrow 3 from first ugf, graph 0 to first ugf, graph 1 nohead dt 3 lw 1.2 lc rgb "#1f5fa8"
set label 3 sprintf("ugf %.3g MHz", ugf / 1e6) at first ugf * 1.15, graph 0.6 left tc rgb "#1f5fa8"
plot data index 0 u 1:2 w l lw 2 lc rgb "#1f5fa8" t columnheader(1), \
     data index 1 u 1:2 w l lw 1.5 dt 2 lc rgb "#909090" t columnheader(1), \
     '+' u (ugf):(0) every ::0::0 w p pt 7 ps 1.2 lc rgb "black" t "unity gain"
unset arrow; unset label
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
set key bottom left opaque box
set arrow 1 from graph 0, first -180 to graph 1, first -180 nohead dt 3 lc rgb "#707070"
set arrow 2 from graph 0, first (pmlim - 180) to graph 1, first (pmlim - 180) nohead dt 2 lw 1.5 lc rgb "black"
set label 2 sprintf("pm limit %g deg", pmlim) at graph 0.02, first (pmlim - 180) offset 0, 0.6 left
set arrow 3 from first ugf, graph 0 to first ugf, graph 1 nohead dt 3 lw 1.2 lc rgb "#1f5fa8"
set arrow 4 from first ugf, first -180 to first ugf, first phu head filled lw 2 lc rgb "#b03020"
set label 4 sprintf("PM %.1f deg", pm) at first ugf * 1.15, first (phu - 180) / 2 left tc rgb "#b03020"
plot data index 0 u 1:3 w l lw 2 lc rgb "#1f5fa8" t columnheader(1), \
     data index 1 u 1:3 w l lw 1.5 dt 2 lc rgb "#909090" t columnheader(1)
unset multiplot
