# sci_loop.gp: the loop gain T of an SC integrator in phi2 (benches/sci_loop.cir), magnitude and phase of each run,
# the ideal reference's last; each 0 dB crossing and its phase margin marked, the margin's limit dashed.
# gnuplot -e "data='..'; marks='..'; out='..'; ttl='..'; n=3; fmin=1; fmax=1e9; pmlim=60" sci_loop.gp
# data: one block a run (first line its title, in quotes), then  freq_hz  mag_db  phase_deg  ota_db
# marks: name  ugf_hz  phase_deg  pm_deg
set terminal pngcairo size 680,580 font ",8" noenhanced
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
plot for [i=0:n-2] data index i u 1:2 w l lw 2 lc i + 1 t columnheader(1), \
     data index (n - 1) u 1:2 w l lw 1.5 dt 2 lc rgb "#909090" t columnheader(1), \
     marks u 2:(0) w p pt 7 ps 1.1 lc rgb "black" t "0 dB crossing"
unset arrow
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
set arrow 1 from graph 0, first -180 to graph 1, first -180 nohead dt 3 lc rgb "#707070"
set arrow 2 from graph 0, first (pmlim - 180) to graph 1, first (pmlim - 180) nohead dt 2 lw 1.5 lc rgb "black"
set label 2 sprintf("phase margin limit %g deg", pmlim) at graph 0.02, first (pmlim - 180) offset 0, -0.8 left
plot for [i=0:n-2] data index i u 1:3 w l lw 2 lc i + 1 t columnheader(1), \
     data index (n - 1) u 1:3 w l lw 1.5 dt 2 lc rgb "#909090" t columnheader(1), \
     marks u 2:(-180):(0):4 w vectors head filled lw 1.5 lc rgb "#b03020" t "phase margin", \
     marks u ($2 / 1.4):(-150 - 18 * $0):(sprintf("%s: %.1f deg", strcol(1), $4)) w labels right tc rgb "#b03020" notitle
unset multiplot
