# Frequency change against temperature at three corners and against supply at tt, fixed code 54
# Call with: gnuplot -e "dir='...'; out_temp='...'; out_supply='...'" scripts/plot_drift.gp
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set grid
set key bottom left

set output out_temp
set xlabel "temperature (C)"
set ylabel "frequency change from 27 C (%)"
set xrange [-5:75]
plot dir."/drift_tt.dat" using 1:2 with linespoints lw 2 pt 7 title "tt, 1.8 V", \
     dir."/drift_ss_cold.dat" using 1:2 with linespoints lw 2 pt 7 title "ss_cold, 1.4 V", \
     dir."/drift_ff_hot.dat" using 1:2 with linespoints lw 2 pt 7 title "ff_hot, 1.95 V"

set output out_supply
set xlabel "supply (V)"
set ylabel "frequency change from 1.8 V (%)"
set xrange [1.35:2.0]
plot dir."/line_tt.dat" using 1:2 with linespoints lw 2 pt 7 title "tt, 27 C"
