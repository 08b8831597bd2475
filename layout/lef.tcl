drc off
gds read build/gds/bias_top.gds
load bias_top
select top cell
units internal
snap internal
lassign [box values] left bottom right top

# OBSTRUCTIONS
# With -hide, Magic obstructs each layer only over the extent of the paint that is left once the
# pins are taken out, so an obstruction square is painted near two opposite corners of every
# layer, on the first spot along the diagonal that holds none of that layer's metal. The obstruction
# types are locked in the kit's technology until unlocked.
tech unlock *
set size 20
set step 10
foreach {metal obstruction} {locali obsli metal1 obsm1 metal2 obsm2 metal3 obsm3 metal4 obsm4 metal5 obsm5} {
    foreach {x y direction} [list $left $bottom 1 [expr {$right - $size}] [expr {$top - $size}] -1] {
        set placed 0
        for {set count 0} {$count < 4000} {incr count} {
            box values $x $y [expr {$x + $size}] [expr {$y + $size}]
            select clear
            select area $metal
            if {[llength [lindex [what -list] 0]] == 0} {
                paint $obstruction
                set placed 1
                break
            }
            incr x [expr {$direction * $step}]
            incr y [expr {$direction * $step}]
        }
        if {!$placed} {
            error "no free spot for $obstruction along the diagonal from the corner"
        }
    }
}

# PINS
# direction and use by name, first match first; a port that no rule names stops the run
set rules {
    VDD     {inout power}
    VSS     {inout ground}
    IOUT*   {output analog}
    ITH*    {output analog}
    IREF    {output analog}
    RDY     {output signal}
    SDO     {output signal}
    ENA     {input signal}
    RSTB    {input signal}
    SCK     {input signal}
    CSB     {input signal}
    SDI     {input signal}
    TRIM*   {input signal}
    CODE*   {input signal}
}
select top cell
port makeall
set names {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend names [port $index name]
    if {$index == [port last]} break
}
foreach name [lsort -unique $names] {
    set rule {}
    foreach {pattern values} $rules {
        if {[string match $pattern $name]} {
            set rule $values
            break
        }
    }
    if {$rule eq {}} {
        error "port $name has no direction and use rule in layout/lef.tcl"
    }
    port $name class [lindex $rule 0]
    port $name use [lindex $rule 1]
    puts "pin $name: $rule"
}

lef write build/lef/bias_top.lef -hide
quit -noprompt
