# sci_gain.gp: the gain error of an SC integrator across the input range. Above, each staircase level's held output
# less ratio x (VIN - VCM) about VCM (benches/sci_dc.cir) and, dashed, the line of the held samples of benches/sci_tran.cir
# (its slope against the ratio is the row gain_err, its value at VCM the row int_offset); below, those held samples'
# residuals about their line. One colour a run, the ideal reference's last and grey.
# gnuplot -e "data='..'; out='..'; ttl='..'; n=6; ratio=2" sci_gain.gp
# data: two blocks a run (each's first line its title, in quotes): the staircase  x_mv  err_mv  fit_mv, then the held
# samples  x_mv  err_mv  resid_mv
set terminal pngcairo size 680,620 font ",8" noenhanced
set output out
set multiplot layout 2,1 title ttl noenhanced
set grid
set key outside right top box
set lmargin 11
set ylabel sprintf("held - VCM - %g (VIN - VCM) (mV)", ratio)
plot for [i=0:n-2] data index 2 * i u 1:2 w lp pt 7 ps 0.6 lw 1.2 lc i + 1 t columnheader(1), \
     for [i=0:n-2] data index 2 * i u 1:3 w l dt 2 lw 1 lc i + 1 notitle, \
     data index 2 * (n - 1) u 1:2 w lp pt 6 ps 0.6 lw 1.2 lc rgb "#909090" t columnheader(1), \
     data index 2 * (n - 1) u 1:3 w l dt 2 lw 1 lc rgb "#909090" notitle
set xlabel "VIN - VCM (mV)"
set ylabel "residual about the line (mV)"
plot for [i=0:n-2] data index 2 * i + 1 u 1:3 w p pt 7 ps 0.5 lc i + 1 t columnheader(1), \
     data index 2 * (n - 1) + 1 u 1:3 w p pt 6 ps 0.5 lc rgb "#909090" t columnheader(1)
unset multiplot
