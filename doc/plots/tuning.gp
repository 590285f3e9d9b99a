# Tuning curves, drawn into doc/plots/tuning.png
# Run as: gnuplot -c doc/plots/tuning.gp TABLE...
# Each TABLE is a tuning.txt of the oscillator bench, whose first line names its corner and temperature.
set terminal pngcairo size 640,420 font ",9"
set output "doc/plots/tuning.png"
set title "Band bank: vctrl = 0.20 V solid, 0.50 V dashed"
set xlabel "band code"
set ylabel "frequency (GHz)"
set xrange [0:127]
set yrange [0:*]
set grid
set key top right
set arrow from 0, 3.25 to 127, 3.25 nohead lw 1.5 lc rgb "black"
set arrow from 0, 6.5 to 127, 6.5 nohead lw 1.5 lc rgb "black"

# Label each table from its first line, as "corner temperature C"
label(file) = system(sprintf("sed -n '1s/^# \\([a-z]*\\) at \\([-0-9]*\\)[.0-9]* C.*/\\1 \\2 C/p' %s", file))

plot for [i = 1:ARGC] ARGV[i] using 1:2 with lines lw 1.2 lc i dt 1 title label(ARGV[i]), \
     for [i = 1:ARGC] ARGV[i] using 1:3 with lines lw 1.2 lc i dt 2 notitle
