# sci_spectrum.gp: the held output's spectrum of an SC integrator (benches/sci_tran.cir's samples) beside the ideal
# reference's, in dB below the tone, the tone and each harmonic's folded bin marked, the limit drawn.
# gnuplot -e "data='..'; marks='..'; out='..'; ttl='..'; view='..'; ideal='..'; limit=-66; ymin=-140; binw=15.6; nb=32" sci_spectrum.gp
# data:  bin  freq_hz  view_dbc  ideal_dbc      (one line per FFT bin, 1..N/2)
# marks: name  bin  freq_hz  view_dbc           (tone, HD2.., at their folded bins)
set terminal pngcairo size 680,380 font ",8" noenhanced
set output out
set title ttl noenhanced
set xlabel "frequency (kHz), held samples folded into 0 .. fs/2"
set ylabel "level (dB below the tone, dBc)"
set yrange [ymin:12]
set xrange [0:(nb + 0.5) * binw]
set grid ytics
set key top right opaque box
set style line 1 lc rgb "#b03020" lw 3
set style line 2 lc rgb "#9a9a9a" lw 3
# Each bin as a bar up from the bottom of the chart; the ideal's a fifth of a bin to the right of the block's.
plot data u ($2/1e3 + binw / 5):(ymin):(0):($4 - ymin) w vectors nohead ls 2 t ideal, \
     data u ($2/1e3 - binw / 5):(ymin):(0):($3 - ymin) w vectors nohead ls 1 t view, \
     limit w l dt 2 lw 1.5 lc rgb "black" t sprintf("limit: SFDR %g dB (largest spur at %g dBc)", -limit, limit), \
     marks u ($3/1e3):($4 + 4):1 w labels font ",8" tc rgb "#203060" notitle
