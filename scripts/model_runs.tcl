# Recorded model runs

proc usage {} {
    puts stderr "usage: model_runs.tcl dr3|twotone|stf|sweep|overload|ideal|pointer|slips WORK"
    exit 2
}

proc fail {message} {
    puts stderr "model_runs: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
if {[llength $argv] != 2} usage
lassign $argv task work
set work [file normalize $work]
file mkdir $work

# Compile the model with the logic into WORK
proc compile {{rtl ""}} {
    global root work
    if {$rtl eq ""} {set rtl [file join $root rtl ovadsm_logic.sv]}
    if {[catch {exec iverilog -g2012 -o [file join $work ovadsm_model.vvp] \
                    [file join $root model ovadsm_model.sv] $rtl 2>@1} message]} {
        fail "iverilog failed: $message"
    }
}

# Run the model once and return its output file
proc model {name params args} {
    global work cases
    set output [file join $work $name.txt]
    file delete $output
    if {[catch {exec vvp -n [file join $work ovadsm_model.vvp] +params=[file join $cases $params] \
                    +out=$output {*}$args 2>@1} log]} {
        fail "model run $name failed: [string trim $log]"
    }
    return $output
}

proc figures {args} {
    global root
    if {[catch {exec python3 [file join $root scripts model_figures.py] {*}$args 2>@1} report]} {
        fail "model_figures $args failed: $report"
    }
    return $report
}

proc sndr {file rate band bin} {
    global root
    if {[catch {exec python3 [file join $root scripts sndr.py] measure $file --rate $rate --band $band \
                    --bin $bin --skip 64 --points 4096 2>@1} report]
        || ![regexp {sndr_db = (\S+)} $report -> figure]} {
        return -1000
    }
    return $figure
}

# Run the SNDR runner; a fault run may fail its logic checks but must still measure
proc runner {params args} {
    global root work cases
    set tolerant [expr {[lindex $args 0] eq "-fault"}]
    if {$tolerant} {set args [lrange $args 1 end]}
    set command [list tclsh [file join $root scripts run_model.tcl] {*}$args [file join $cases $params] \
                     [file join $work runner]]
    set failed [catch {exec {*}$command 2>@1} report]
    if {![regexp {\nsndr_db = (\S+)} $report -> figure] || $figure == -1000
        || ![regexp {model_logic_errors = (\d+)} $report -> errors] || ($failed && !$tolerant)} {
        puts $report
        fail "run_model failed"
    }
    return [list $figure $errors]
}

set bands {
    16MHz {rate 16e6 band 500e3 ideal model_params_ideal.txt budget model_params_budget.txt measured model_params_tt.txt}
    4MHz {rate 4e6 band 125e3 ideal model_params_ideal_lowpower.txt budget model_params_budget_lowpower.txt measured model_params_tt_lowpower.txt}
}

switch -- $task {
    dr3 {
        # Loop equations sample by sample, ideal channel, -6 dBFS tone at 500 kHz
        compile
        set file [model dr3 model_params_ideal.txt +clocks=4160 +input=tone +amplitude_dbfs=-6 \
                      +frequency_hz=500e3 +noise=0 +mismatch=0]
        puts [figures dr3 $file]
    }
    twotone {
        # A -6 dBFS tone in the band (bin 41) with a -12 dBFS adjacent tone at 1 MHz,
        # 2 MHz and near half the clock rate (bins 256, 512 and 2022 of 4096), and a
        # -24 dBFS one near half the clock, ideal channel: the loop equation sample by
        # sample, the peaks of V1 and V2, the fine quantizer's largest error and the
        # in-band SNDR
        compile
        foreach {bin level} {256 -12 512 -12 2022 -12 2022 -24} {
            set adjacent [expr {$bin * 16e6 / 4096}]
            set file [model twotone_${bin}_$level model_params_ideal.txt +clocks=4160 +input=tone \
                          +amplitude_dbfs=-6 +frequency_hz=[expr {41 * 16e6 / 4096}] \
                          +tone2_dbfs=$level +tone2_hz=$adjacent +noise=0 +mismatch=0]
            puts [format "twotone, adjacent tone of %d dBFS at %.4g MHz:" $level [expr {$adjacent / 1e6}]]
            puts [figures dr3 $file]
            puts "sndr_db = [sndr $file 16e6 500e3 41]"
        }
    }
    stf {
        # Signal transfer at fixed fractions of the clock, ideal channel at -20 dBFS
        compile
        foreach {name settings} $bands {
            dict with settings {}
            foreach fraction {0.00625 0.0625 0.125 0.25 0.49375} {
                set bin [expr {int(round($fraction * 4096))}]
                set frequency [expr {$bin * $rate / 4096}]
                set file [model stf_${name}_$bin $ideal +clocks=4160 +input=tone +amplitude_dbfs=-20 \
                              +frequency_hz=$frequency +noise=0 +mismatch=0]
                puts [figures stf $file --bin $bin --label [format "%s clock, %.4g MHz" $name [expr {$frequency / 1e6}]]]
            }
        }
    }
    sweep {
        # SNDR against amplitude, parameters measured at tt, seed 1, tone in bin 41
        compile
        set csv [open [file join $work sweep.csv] w]
        puts $csv "band,amplitude_dbfs,sndr_db"
        foreach {name settings} $bands {
            dict with settings {}
            set frequency [expr {41 * $rate / 4096}]
            for {set level -60} {$level <= 0} {incr level 3} {
                set file [model sweep_${name}_$level $measured +clocks=4160 +input=tone +amplitude_dbfs=$level \
                              +frequency_hz=$frequency +seed=1]
                set figure [sndr $file $rate $band 41]
                puts "sweep $name $level dBFS: sndr_db = $figure"
                puts $csv "$name,$level,$figure"
                file delete $file
            }
        }
        close $csv
        puts [figures plot [file join $work sweep.csv] [file join $work sweep.png] \
                  --title "ovadsm model, parameters measured at tt, seed 1"]
    }
    overload {
        # Burst of 1.2 of full scale for 100 clocks, then the -6 dBFS tone
        compile
        set file [model overload model_params_budget.txt +clocks=1024 +input=burst +burst_start=512 \
                      +burst_clocks=100 +burst_level=1.2 +amplitude_dbfs=-6 +frequency_hz=160156.25 +seed=1]
        puts [figures overload $file --burst-start 512 --burst-clocks 100]
        foreach level {0.8125 -0.8125 0.9 -0.9 1.0 -1.0} {
            set file [model dc_$level model_params_budget.txt +clocks=1024 +input=dc +level=$level +seed=1]
            puts [figures mean $file --level $level]
        }
    }
    ideal {
        # Noise and mismatch off, both bands
        foreach {name settings} $bands {
            dict with settings {}
            puts "ideal $name: sndr_db = [lindex [runner $ideal -seeds 1] 0]"
        }
    }
    pointer {
        # Pointer that never moves and pointer that wraps at 16, from scratch copies of the logic
        set source [file join $root rtl ovadsm_logic.sv]
        set stream [open $source r]
        set text [read $stream]
        close $stream
        set step {else pointer <= (next >= 5'd15) ? 4'(next - 5'd15) : next[3:0];}
        if {[string first $step $text] < 0} {fail "the pointer step is not in $source"}
        foreach {fault replacement} [list stuck {else pointer <= pointer;} wrap16 {else pointer <= next[3:0];}] {
            set copy [file join $work pointer_$fault.sv]
            set stream [open $copy w]
            puts -nonewline $stream [string map [list $step $replacement] $text]
            close $stream
            set faulty($fault) [runner model_params_budget.txt -fault -rtl $copy]
        }
        set good [runner model_params_budget.txt]
        foreach {label result} [list "real logic" $good "pointer never moves" $faulty(stuck) \
                                    "pointer wraps at 16" $faulty(wrap16)] {
            puts [format "%s: sndr_db = %s, model_logic_errors = %s" $label {*}$result]
        }
    }
    slips {
        # One capacitor off its drawn value at a time, budget channel
        set stream [open [file join $cases model_params_budget.txt] r]
        set base [read $stream]
        close $stream
        set slips {
            c3_f 25e-15 c3_f 100e-15 c2_f 25e-15 c2_f 100e-15 cin2_f 50e-15 cin2_f 200e-15
            ci2_f 100e-15 ci2_f 400e-15 ci1_f 200e-15 ci1_f 800e-15 cu_f 100e-15 cu_f 25e-15
            cs_f 150e-15 cf_f 50e-15
        }
        puts "slip none: sndr_db = [lindex [runner model_params_budget.txt] 0]"
        foreach {name value} $slips {
            set params [file join $work slip_${name}_$value.txt]
            set stream [open $params w]
            puts -nonewline $stream [regsub -line "^$name .*$" $base "$name $value"]
            close $stream
            set figure [lindex [runner $params] 0]
            puts "slip $name $value: sndr_db = $figure"
        }
        foreach {unit factor} {3 2.0 3 0.5 15 2.0} {
            set figure [lindex [runner model_params_budget.txt -plusargs [list +slip_unit=$unit +slip_factor=$factor]] 0]
            puts "slip unit $unit x$factor: sndr_db = $figure"
        }
    }
    default usage
}
