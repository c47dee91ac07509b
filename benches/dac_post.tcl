# DAC steps from the deck's sweep

source [file join lib dacsteps.tcl]

set path [file join $env(SIGNOFF_DIR) dac_steps.txt]
puts "dac_post: reading $path"
set figures [dacsteps::figures [dacsteps::read $path]]

# Warn where the current falls with u; the figures then fail on their own.
if {[dict get $figures span_ua] < 0} {
    puts stderr "dac_post: I_IA - I_IB falls as u rises, so the sign is swapped"
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
