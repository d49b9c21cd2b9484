# Datasheet plots

set terminal pngcairo size 640,400 font "sans,9" linewidth 1.2
set grid lc rgb "#dddddd"
set key top right
set style line 1 lc rgb "#1f5fa8"
set style line 2 lc rgb "#c0392b"
set style line 3 lc rgb "#2e8b57"
set style line 4 lc rgb "#888888" dt 2

# Gas event with the filter on and bypassed
set output output."/event_gas.png"
set xlabel "time after the event (us)"
set ylabel "out - baseline (mV)"
set xrange [-0.5:11.5]
plot data."/baseline_tt.dat" using 1:2 with lines ls 1 title "filter on, gas range", \
     data."/bypass_tt.dat" using 1:2 with lines ls 2 title "filter bypassed, solid-state range"

# Baseline residual after the peak
set output output."/baseline_residual.png"
set xlabel "time after the peak (us)"
set ylabel "out - baseline (% of peak)"
set xrange [0:11]
set yrange [-3:10]
plot data."/baseline_residual_tt.dat" using 1:2 with lines ls 1 title "filter on, tt", \
     data."/baseline_residual_ss_cold.dat" using 1:2 with lines ls 1 dt 2 title "filter on, ss\\_cold", \
     data."/baseline_residual_ff_hot.dat" using 1:2 with lines ls 1 dt 3 title "filter on, ff\\_hot", \
     data."/bypass_residual_tt.dat" using 1:2 with lines ls 2 title "filter bypassed, tt", \
     2 with lines ls 4 notitle, -2 with lines ls 4 notitle
set autoscale y

# Shaper pulses of both ranges at every corner
set output output."/pulses.png"
set xlabel "time after the event (ns)"
set ylabel "shaper out - baseline (mV)"
set xrange [-50:800]
plot data."/event_gas_tt.dat" using ($1*1e3):2 with lines ls 1 title "gas 50 fC, tt", \
     data."/event_gas_ss_cold.dat" using ($1*1e3):2 with lines ls 1 dt 2 title "gas, ss\\_cold", \
     data."/event_gas_ff_hot.dat" using ($1*1e3):2 with lines ls 1 dt 3 title "gas, ff\\_hot", \
     data."/event_si_tt.dat" using ($1*1e3):2 with lines ls 2 title "solid-state 100 fC, tt", \
     data."/event_si_ss_cold.dat" using ($1*1e3):2 with lines ls 2 dt 2 title "solid-state, ss\\_cold", \
     data."/event_si_ff_hot.dat" using ($1*1e3):2 with lines ls 2 dt 3 title "solid-state, ff\\_hot"

# Linearity of both ranges
set output output."/inl.png"
set xlabel "charge (% of the range's full scale)"
set ylabel "held output - line (% of full scale)"
set xrange [-5:105]
set yrange [-1.2:1.2]
set key bottom left
plot data."/inl_gas_tt.dat" using 1:2 with linespoints ls 1 pt 7 ps 0.7 title "gas, tt", \
     data."/inl_gas_ss_cold.dat" using 1:2 with linespoints ls 1 dt 2 pt 5 ps 0.7 title "gas, ss\\_cold", \
     data."/inl_gas_ff_hot.dat" using 1:2 with linespoints ls 1 dt 3 pt 9 ps 0.7 title "gas, ff\\_hot", \
     data."/inl_si_tt.dat" using 1:2 with linespoints ls 2 pt 7 ps 0.7 title "solid-state, tt", \
     data."/inl_si_ss_cold.dat" using 1:2 with linespoints ls 2 dt 2 pt 5 ps 0.7 title "solid-state, ss\\_cold", \
     data."/inl_si_ff_hot.dat" using 1:2 with linespoints ls 2 dt 3 pt 9 ps 0.7 title "solid-state, ff\\_hot", \
     1 with lines ls 4 notitle, -1 with lines ls 4 notitle
set autoscale y
set key top right

# Output noise density
set output output."/noise_density.png"
set logscale xy
set xlabel "frequency (Hz)"
set ylabel "noise at out (nV/sqrt(Hz))"
set xrange [1e3:1e8]
set format x "10^{%L}"
plot data."/noise_tt.dat" using 1:2 with lines ls 1 title "tt", \
     data."/noise_ss_cold.dat" using 1:2 with lines ls 3 title "ss\\_cold", \
     data."/noise_ff_hot.dat" using 1:2 with lines ls 2 title "ff\\_hot"
unset logscale
set format x "% h"

# Wake-up from en to ready
set output output."/wake.png"
set xlabel "time (us)"
set ylabel "out (V)"
set y2label "ready (V)"
set ytics nomirror
set y2tics
set xrange [0:80]
set y2range [-0.1:2]
set arrow 1 from 1, graph 0 to 1, graph 1 nohead ls 4
set label 1 "en rises" at 1.6, graph 0.95
set key center right
plot data."/wake_tt.dat" using 1:2 with lines ls 1 title "out, woken", \
     data."/wake_tt.dat" using 1:3 with lines ls 2 dt 2 title "out\\_ref, active", \
     data."/wake_tt.dat" using 1:4 axes x1y2 with lines ls 3 title "ready"
