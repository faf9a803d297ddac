# amp_swing.gp: an amplifier's open-loop gain at 10 Hz against its output level (benches/openloop.cir, samples.tsv),
# the line 6 dB under the gain at Vcm, the swing edges where the curve falls through it, and the rows' limits.
# gnuplot -e "data='..'; out='..'; ttl='..'; view='..'; g6=70; lo=0.25; hi=1.55; lolim=0.4; hilim=1.4" amp_swing.gp
# data: level_v  gain_db
set terminal pngcairo size 680,380 font ",8" noenhanced
set output out
set title ttl noenhanced
set xlabel "output level (V)"
set ylabel "open-loop gain at 10 Hz (dB)"
set grid
set key bottom center opaque box
set arrow 1 from graph 0, first g6 to graph 1, first g6 nohead dt 3 lw 1.5 lc rgb "#b03020"
set label 1 sprintf("6 dB under the gain at Vcm: %.1f dB", g6) at graph 0.02, first g6 offset 0, 0.7 left tc rgb "#b03020"
set arrow 2 from first lolim, graph 0 to first lolim, graph 1 nohead dt 2 lw 1.5 lc rgb "black"
set arrow 3 from first hilim, graph 0 to first hilim, graph 1 nohead dt 2 lw 1.5 lc rgb "black"
set label 2 sprintf("swing_lo limit %g V", lolim) at first lolim, graph 0.12 offset 0.5, 0 left
set label 3 sprintf("swing_hi limit %g V", hilim) at first hilim, graph 0.12 offset -0.5, 0 right
set label 4 sprintf("%.3f V", lo) at first lo, first g6 offset 0.8, -1.2 left
set label 5 sprintf("%.3f V", hi) at first hi, first g6 offset -0.8, -1.2 right
plot data u 1:2 w lp lw 2 pt 7 ps 0.6 lc rgb "#1f5fa8" t view, \
     '+' u (lo):(g6) every ::0::0 w p pt 7 ps 1.4 lc rgb "#b03020" t "swing edges", \
     '+' u (hi):(g6) every ::0::0 w p pt 7 ps 1.4 lc rgb "#b03020" notitle
