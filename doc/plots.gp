# Datasheet plots, drawn by `make plots` from what tcl/plotdata.tcl writes:
# gnuplot -e "data='DIR'; figure='gain|frequency|linearity|model|calibration'; out='PNG'" doc/plots.gp

if (!exists("data") || !exists("figure") || !exists("out")) {
    exit error "plots.gp: data, figure and out must be set with -e"
}
settings = data.'/'.figure.'.gp'
if (system("test -r '".settings."' && echo found") ne "found") {
    exit error "plots.gp: no ".settings." (run tcl/plotdata.tcl first)"
}
load settings

set terminal pngcairo size 640,420 font "DejaVu Sans,9" noenhanced
set output out
set grid lc rgb "#d8d8d8"
set key font ",8" spacing 0.9
set tics nomirror
set border 3

# one colour per corner, in the order tt ss_cold ss_hot ff_cold ff_hot
array colours[5] = ["#000000", "#1f5fbf", "#8fb0e8", "#c0392b", "#f0a070"]

if (figure eq "gain") {
    set title "Gain at 5 MHz against vctrl, both ranges\n".run
    set xlabel "vctrl (V)"
    set ylabel "gain, inp-inn to voutp-voutn (dB)"
    set xrange [0:1.3]
    set xtics 0.1
    set key top left
    plot for [i=1:words(corners)] data.'/gain_'.word(corners, i).'_high.dat' \
            using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb colours[i] dt 1 title labels[i], \
        for [i=1:words(corners)] data.'/gain_'.word(corners, i).'_low.dat' \
            using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb colours[i] dt 2 notitle, \
        NaN with lines lw 1.5 lc rgb "#606060" dt 1 title "high range", \
        NaN with lines lw 1.5 lc rgb "#606060" dt 2 title "low range"

} else if (figure eq "frequency") {
    set title "Frequency response at vctrl = 1.3 V, high range, 0.5 pF per output\n".run
    set xlabel "frequency (Hz)"
    set ylabel "gain, inp-inn to voutp-voutn (dB)"
    set logscale x
    set format x "%.0s%c"
    set xrange [1e5:3e9]
    set yrange [-40:10]
    set key bottom left title "-3 dB bandwidth" left
    plot for [i=1:words(corners)] data.'/frequency_'.word(corners, i).'.dat' \
        using 1:2 with lines lw 1.5 lc rgb colours[i] title labels[i]

} else if (figure eq "linearity") {
    set title "Linearity error at vctrl = 1.3 V, high range\n".run
    set xlabel "V1 - V2 (mV)"
    set ylabel "deviation from best-fit line (% of full scale)"
    set xrange [-250:250]
    set xtics 50
    set yrange [-2:2]
    set key bottom center title "worst deviation" left
    plot for [i=1:words(corners)] data.'/linearity_'.word(corners, i).'.dat' \
        using 1:2 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb colours[i] title labels[i]

} else if (figure eq "model") {
    set multiplot title "Gain steps, model against transistors, gain against vctrl\n".run
    set lmargin 9
    set rmargin 3
    set xrange [0:1.3]
    set xtics 0.1

    set size 1, 0.57
    set origin 0, 0.3
    set bmargin 0
    set tmargin 0
    set format x ""
    set ylabel "gain (dB)"
    set yrange [-80:0]
    set key bottom right maxrows 4 title labels[1] font ",8"
    plot data.'/model_high_0.dat' using 1:2 with points pt 7 ps 0.6 lc rgb colours[1] title "transistors, high range", \
        data.'/model_high_0.dat' using 1:3 with lines lw 1.5 lc rgb colours[1] title "model, high range", \
        data.'/model_low_0.dat' using 1:2 with points pt 6 ps 0.6 lc rgb colours[2] title "transistors, low range", \
        data.'/model_low_0.dat' using 1:3 with lines lw 1.5 lc rgb colours[2] title "model, low range", \
        data.'/model_high_1.dat' using 1:2 with points pt 4 ps 0.6 lc rgb colours[3] title "transistors, high range, wide span", \
        data.'/model_high_1.dat' using 1:3 with lines lw 1.5 dt 2 lc rgb colours[3] title "model, high range, wide span", \
        data.'/model_low_1.dat' using 1:2 with points pt 5 ps 0.6 lc rgb colours[4] title "transistors, low range, wide span", \
        data.'/model_low_1.dat' using 1:3 with lines lw 1.5 lc rgb colours[4] title "model, low range, wide span"

    set size 1, 0.3
    set origin 0, 0
    set bmargin 3
    set tmargin 0.5
    set format x "%g"
    set xlabel "vctrl (V)"
    set ylabel "model error (dB)"
    set yrange [*<-0.6:0.6<*]
    set ytics 0.4
    unset key
    plot data.'/model_high_0.dat' using 1:4 with linespoints pt 7 ps 0.4 lw 1.5 lc rgb colours[1] title "high range", \
        data.'/model_low_0.dat' using 1:4 with linespoints pt 6 ps 0.4 lw 1.5 lc rgb colours[2] title "low range", \
        data.'/model_high_1.dat' using 1:4 with linespoints pt 4 ps 0.4 lw 1.5 lc rgb colours[3] title "high range, wide span", \
        data.'/model_low_1.dat' using 1:4 with linespoints pt 5 ps 0.4 lw 1.5 lc rgb colours[4] title "low range, wide span"
    unset multiplot

} else if (figure eq "calibration") {
    set multiplot title "Calibration of the whole IP after a reset release, 20 MHz clock, 40 mV of offset planted\n".run
    set lmargin 9
    set rmargin 3
    set xrange [0:25]
    set xtics 2

    set size 1, 0.5
    set origin 0, 0.38
    set bmargin 0
    set tmargin 0
    set format x ""
    set ylabel "voutp - voutn (mV)"
    set key top right title labels[1] left
    plot data.'/calibration.dat' using 1:2 with lines lw 1.5 lc rgb colours[1] title "output offset"

    set size 1, 0.38
    set origin 0, 0
    set bmargin 3
    set tmargin 0.5
    set format x "%g"
    set xlabel "time (us)"
    set ylabel "phase"
    set yrange [-0.2:3.4]
    set ytics ("short" 2.5, "track" 1.5, "done" 0.5)
    set key off
    plot data.'/calibration.dat' using 1:($3 / 2.2 + 2.0) with lines lw 1.5 lc rgb colours[2], \
        data.'/calibration.dat' using 1:($4 / 2.2 + 1.0) with lines lw 1.5 lc rgb colours[4], \
        data.'/calibration.dat' using 1:($5 / 2.2) with lines lw 1.5 lc rgb colours[1]
    unset multiplot

} else {
    exit error "plots.gp: no figure named ".figure
}
