# Reads the flow's gate netlist of vga_cal_seq for the two scripts that copy it

# Returns the text without attributes and comments, the module's port list and its body.
# Attributes carry the flow's own paths, so they come out to keep every copy the same on
# every machine. Escaped names are kept whole.
proc read_gate_netlist {source} {
    if {[catch {open $source} channel]} {
        fail "cannot read $source: $channel"
    }
    set text [read $channel]
    close $channel
    regsub -all {\(\*.*?\*\)} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all -line {//.*$} $text {} text
    if {![regexp {module\s+vga_cal_seq\s*\(([^)]*)\)\s*;(.*)endmodule} $text -> header body]} {
        fail "$source holds no module vga_cal_seq"
    }
    return [list $text [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $header] $body]
}
