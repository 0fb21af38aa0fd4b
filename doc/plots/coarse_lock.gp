# coarse search waveforms: gnuplot -e "data='TABLE'; out='PNG'" coarse_lock.gp
set terminal pngcairo size 900,1000 font ",9"
set output out
set multiplot layout 6,1 margins 0.1,0.97,0.05,0.98 spacing 0,0.015
set xrange [0:70]
set format x ""
set grid
unset key

set ylabel "coarse code"
set yrange [-0.5:15.5]
set ytics 0,4,15
plot data using ($1*1e6):8 with steps lw 1.5 lc rgb "black"

set ylabel "Vctrl (V)"
set autoscale y
set ytics auto
plot data using ($1*1e6):9 with lines lc rgb "gray30"

set ylabel "front end (V)"
plot data using ($1*1e6):2 with lines lc rgb "blue"

set ylabel "integrator 1 (V)"
plot data using ($1*1e6):3 with lines lc rgb "dark-green"

set ylabel "integrator 2 (V)"
plot data using ($1*1e6):4 with lines lc rgb "dark-red"

set ylabel ""
set yrange [-0.2:3.8]
set ytics ("bit" 0.45, "int\\_rst" 1.75, "coarse\\_lock" 3.05)
set format x "%g"
set xlabel "time (us)"
plot data using ($1*1e6):($5/1.2*0.9) with steps lc rgb "black", \
     "" using ($1*1e6):($6/1.2*0.9 + 1.3) with steps lc rgb "orange", \
     "" using ($1*1e6):($7/1.2*0.9 + 2.6) with steps lc rgb "purple"
unset multiplot
