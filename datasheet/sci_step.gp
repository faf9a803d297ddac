# sci_step.gp: the settling of an SC integrator for a full-range output step (benches/sci_step.cir). Above, VOUT of the
# worst corner of settle and of the ideal reference over the last period, the stepped phi2 and its held extension, the
# settled value and its band; below, every run's VOUT less its settled value in % of its step, the band of the settle
# row's limit, and the end of phi2 marked on each.
# gnuplot -e "data='..'; marks='..'; out='..'; ttl='..'; n=6; w=1; lim=0.05; ylim=0.2; ta=6; tb=9; yb=1.4; band=2.5e-4" sci_step.gp
# data: one block a run, the ideal's last (first line its title, in quotes), then  time_us  vout_v  dev_pct
# marks: name  ta_us  ya_v  dev_pct  (each run's end of phi2)
set terminal pngcairo size 680,620 font ",8" noenhanced
set output out
set multiplot layout 2,1 title ttl noenhanced
set grid
set key top left opaque box
set lmargin 11
set ylabel "VOUT (V)"
set arrow 1 from first ta, graph 0 to first ta, graph 1 nohead dt 3 lw 1.2 lc rgb "#404040"
set label 1 "end of phi2 (clock)" at first ta, graph 0.05 offset 0.5, 0 left
set arrow 2 from first tb, graph 0 to first tb, graph 1 nohead dt 3 lw 1.2 lc rgb "#404040"
set label 2 "end of the held phi2" at first tb, graph 0.05 offset -0.5, 0 right
plot data index (n - 1) u 1:2 w l lw 1.5 dt 2 lc rgb "#909090" t columnheader(1), \
     data index w u 1:2 w l lw 2 lc rgb "#b03020" t columnheader(1), \
     yb w l dt 2 lw 1 lc rgb "black" t sprintf("settled %.6f V", yb), \
     yb + band w l dt 3 lw 1 lc rgb "black" t sprintf("band -+%.4g mV", band * 1e3), \
     yb - band w l dt 3 lw 1 lc rgb "black" notitle
unset label 1; unset label 2
set xlabel "time (us)"
set ylabel "VOUT - settled (% of the step)"
set yrange [-ylim:ylim]
set key top right opaque box
plot for [i=0:n-2] data index i u 1:3 w l lw 1.5 lc i + 1 t columnheader(1), \
     data index (n - 1) u 1:3 w l lw 1.5 dt 2 lc rgb "#909090" t columnheader(1), \
     lim w l dt 2 lw 1.5 lc rgb "black" t sprintf("settle limit -+%g %%", lim), \
     -lim w l dt 2 lw 1.5 lc rgb "black" notitle, \
     marks u 2:4 w p pt 7 ps 1.0 lc rgb "black" t "end of phi2"
unset multiplot
