# amp_step.gp: the step response of an amplifier's unity-gain follower over the slew record (benches/slew.cir):
# the block's INP and OUT, the ideal reference's OUT beside.
# gnuplot -e "data='..'; out='..'; ttl='..'; view='..'; lo=0.65; hi=1.15" amp_step.gp
# data: index 0 the block's run, index 1 the ideal's (first line its title, in quotes), then  time_us  vinp_v  vout_v
set terminal pngcairo size 680,380 font ",8" noenhanced
set output out
set title ttl noenhanced
set xlabel "time (us)"
set ylabel "V"
set grid
set key below
set yrange [lo - 0.2 * (hi - lo):hi + 0.2 * (hi - lo)]
plot data index 0 u 1:2 w l lw 1.5 lc rgb "black" t "INP", \
     data index 1 u 1:3 w l lw 1.5 dt 2 lc rgb "#909090" t "OUT, ideal", \
     data index 0 u 1:3 w l lw 2 lc rgb "#1f5fa8" t sprintf("OUT, %s", view)
