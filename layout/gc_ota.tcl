# gc_ota layout

# Run the script again under catch, so that an error stops Magic with status 1
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} message]} {
        puts stderr "gc_ota.tcl: $message"
        exit 1
    }
    quit -noprompt
}

# Devices: drain, gate, source, total width (um), length (um), fingers.
# A finger's width must be a multiple of 10 nm. The guard ring of each
# generated device is its body, so the row decides the body.
set devices {
    XMenable_p         enable_n       EN         VDDA           1      0.5   1
    XMenable_n         enable_n       EN         VSS            1      0.5   1
    XMswitch_ib        IB             enable_n   bias_p         4      0.5   1
    XMswitch_ix        IX             enable_n   ix_gate        4      0.5   1
    XMswitch_iy        IY             enable_n   vref           4      0.5   1
    XMclamp_bias       bias_p         EN         VDDA           1      0.5   1
    XMclamp_ix         ix_gate        EN         VDDA           1      0.5   1
    XMclamp_gp1        GP1            EN         VDDA           1      0.5   1
    XMclamp_gp2        GP2            EN         VDDA           1      0.5   1
    XMclamp_vref       vref           enable_n   VSS            1      0.5   1
    XMclamp_fold       fold_gate      enable_n   VSS            1      0.5   1
    XMclamp_gn1        GN1            enable_n   VSS            1      0.5   1
    XMclamp_gn2        GN2            enable_n   VSS            1      0.5   1
    XMbias             bias_p         bias_p     VDDA           32     6     2
    XMtail             tail           bias_p     VDDA           256    6     16
    XMfold_feed        fold_gate      bias_p     VDDA           32     6     2
    XMfold_diode       fold_gate      fold_gate  VSS            6      6     1
    XMfold1            cell1          fold_gate  VSS            24     6     2
    XMfold2            cell2          fold_gate  VSS            24     6     2
    XMin1              cell1          INN        tail           16     1     2
    XMin2              cell2          INP        tail           16     1     2
    XMix               ix_gate        ix_gate    VDDA           6.5    3     2
    XMix1              cell1          ix_gate    VDDA           9.75   3     3
    XMix2              cell2          ix_gate    VDDA           9.75   3     3
    XMref_top          vref           vref       vref_mid       2.6    1.5   1
    XMref_bottom       vref_mid       vref_mid   VSS            2.6    1.5   1
    XMsquare_a1        cell1          cell1      VSS            2.6    1.5   1
    XMsquare_b1        GP1            vref       cell1          1.41   1.5   1
    XMsquare_c1        square_drain1  cell1      VSS            2.6    1.5   1
    XMsquare_k1        GP1            vref       square_drain1  2.6    0.5   1
    XMsquare_a2        cell2          cell2      VSS            2.6    1.5   1
    XMsquare_b2        GP2            vref       cell2          1.41   1.5   1
    XMsquare_c2        square_drain2  cell2      VSS            2.6    1.5   1
    XMsquare_k2        GP2            vref       square_drain2  2.6    0.5   1
    XMp1_diode         p1_drain       GP1        VDDA           4.2    1.1   1
    XMp1_cascode       GP1            VCASP      p1_drain       18     1     1
    XMp2_diode         p2_drain       GP2        VDDA           4.2    1.1   1
    XMp2_cascode       GP2            VCASP      p2_drain       18     1     1
    XMp1_out           p1_out_drain   GP1        VDDA           4.2    1.1   1
    XMp1_out_cascode   OUTP           VCASP      p1_out_drain   18     1     1
    XMp2_out           p2_out_drain   GP2        VDDA           4.2    1.1   1
    XMp2_out_cascode   OUTN           VCASP      p2_out_drain   18     1     1
    XMp1_feed          p1_feed_drain  GP1        VDDA           4.2    1.1   1
    XMp1_feed_cascode  GN1            VCASP      p1_feed_drain  18     1     1
    XMp2_feed          p2_feed_drain  GP2        VDDA           4.2    1.1   1
    XMp2_feed_cascode  GN2            VCASP      p2_feed_drain  18     1     1
    XMn1_cascode       GN1            VCASN      n1_drain       67.5   1.5   3
    XMn1_diode         n1_drain       GN1        VSS            20     1.5   2
    XMn2_cascode       GN2            VCASN      n2_drain       67.5   1.5   3
    XMn2_diode         n2_drain       GN2        VSS            20     1.5   2
    XMn1_out_cascode   OUTN           VCASN      n1_out_drain   67.5   1.5   3
    XMn1_out           n1_out_drain   GN1        VSS            20     1.5   2
    XMn2_out_cascode   OUTP           VCASN      n2_out_drain   67.5   1.5   3
    XMn2_out           n2_out_drain   GN2        VSS            20     1.5   2
}

# Rows from the bottom: name, ring net, strip nets that face up, and the
# devices from left to right. A braced group is one generated device whose
# fingers share their strips; |NET gives the devices after it another ring
# net; @ marks the point placed at x = 0 (else the row is centred); ~DEVICE
# is a dummy of that device's finger size with every terminal on the ring
# net, which LVS drops. The order of the rows puts GP (the PMOS stack and
# the squarers) and the cell nodes (the core and input rows) each in a
# single channel, because their capacitance sets most of gm's excess phase.
set rows {
    nstack   VSS  {} {
        XMenable_n XMclamp_gn1 XMclamp_gn2
        {XMn1_out_cascode XMn1_out_cascode XMn1_out_cascode}
        {XMn1_cascode XMn1_cascode XMn1_cascode}
        ~XMn1_diode {XMn1_diode XMn1_out} {XMn2_diode XMn2_out} @
        {XMn2_out XMn2_diode} {XMn1_out XMn1_diode} ~XMn1_diode
        {XMn2_cascode XMn2_cascode XMn2_cascode}
        {XMn2_out_cascode XMn2_out_cascode XMn2_out_cascode}
    }
    pstack   VDDA {GP1 GP2 vref IY} {
        XMenable_p
        XMp1_out_cascode XMp1_feed_cascode XMp1_cascode XMswitch_iy XMclamp_gp1
        ~XMp1_out XMp1_out XMp1_diode XMp1_feed @ XMp2_feed XMp2_diode XMp2_out ~XMp2_out
        XMclamp_gp2 XMp2_cascode XMp2_feed_cascode XMp2_out_cascode
    }
    core     VSS  {cell1 cell2 fold_gate square_drain1 square_drain2 vref_mid} {
        XMclamp_vref ~XMref_top XMref_top XMref_bottom XMsquare_b1 XMsquare_b2 XMsquare_a1 @
        XMsquare_a2 XMsquare_c1 XMsquare_c2 XMsquare_k1 XMsquare_k2 ~XMsquare_k2
        XMclamp_fold ~XMfold1 {XMfold1 XMfold2} XMfold_diode {XMfold2 XMfold1} ~XMfold1
    }
    input    tail {tail ix_gate IX} {
        ~XMin1 XMin1 XMin2 XMin2 XMin1 ~XMin1
        |VDDA XMswitch_ix XMclamp_ix @
        ~XMix1 XMix1 XMix2 XMix XMix1 XMix2 XMix XMix2 XMix1 ~XMix1
    }
    bias_a   VDDA {bias_p} {
        XMswitch_ib XMclamp_bias
        ~XMtail {XMtail XMtail} {XMtail XMtail} {XMbias XMfold_feed}
        {XMtail XMtail} {XMtail XMtail} ~XMtail
    }
    bias_b   VDDA {bias_p} {
        ~XMtail {XMtail XMtail} {XMtail XMtail} {XMfold_feed XMbias}
        {XMtail XMtail} {XMtail XMtail} ~XMtail
    }
}

# Ports in the order of the schematic
set ports {VDDA VSS EN INP INN OUTP OUTN IX IB IY VCASN VCASP GP1 GP2 GN1 GN2}

# Wiring grid (um)
set gap 0.3
set wellgap 3.2
set pitch 1.2
set spacing 2.0
set edge 0.7
set half 0.14

# Start from an empty build folder, because load would read an old gc_ota
set root [pwd]
file delete -force build/layout
file mkdir build/layout
cd build/layout

# Compare the tables with the schematic
proc check_schematic {path} {
    global devices rows
    foreach {name drain gate source width length fingers} $devices {
        set table($name) [list $drain $gate $source $width $length]
        set count($name) 0
    }
    foreach {row ring up tokens} $rows {
        foreach token $tokens {
            if {[string index $token 0] eq "|"} {set ring [string range $token 1 end]}
            if {[string index $token 0] in {~ | @}} continue
            foreach device $token {
                incr count($device)
                set body($device) $ring
            }
        }
    }
    set errors {}
    set found {}
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        set line [lindex [split $line ";"] 0]
        if {![regexp -nocase {^(XM\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name d g s b model params]} continue
        lappend found $name
        set w 0; set l 0; set m 1
        foreach {- key value} [regexp -all -inline {(\w+)=([0-9.]+)u?} $params] {
            set [string tolower $key] $value
        }
        if {![info exists table($name)]} {
            lappend errors "$name is not drawn"
            continue
        }
        lassign $table($name) drain gate source width length
        if {[list $d $g $s] ne [list $drain $gate $source]} {lappend errors "$name nets differ"}
        if {abs($w * $m - $width) > 1e-6 || abs($l - $length) > 1e-6} {lappend errors "$name size differs"}
        if {$body($name) ne $b} {lappend errors "$name body is $b, its row ring is $body($name)"}
        set type [expr {$body($name) eq "VSS" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        if {$model ne $type} {lappend errors "$name is $model, its row holds $type"}
    }
    close $file
    foreach {name drain gate source width length fingers} $devices {
        if {$name ni $found} {lappend errors "$name is not in the schematic"}
        set finger [expr {$width / $fingers * 100}]
        if {abs($finger - round($finger)) > 1e-6} {lappend errors "$name fingers are off the 10 nm grid"}
        if {$count($name) != $fingers} {lappend errors "$name has $count($name) fingers in the rows, not $fingers"}
    }
    if {$errors ne {}} {
        puts stderr "gc_ota.tcl: tables disagree with $path:\n  [join $errors "\n  "]"
        exit 1
    }
}
# Paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a single-cut via centred on a point
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Round to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}


# Place one generated device with its ring's lower left corner at x y
# A group of fingers shares its diffusion strips; each finger has its own
# gate contact on top, so drains and sources leave downwards. Each strip
# gets a short via1 patch at the end where its stub leaves, or none when
# tied to the ring, and the ring stands off the device. Full-length via
# stripes and a close ring add about 3 fF to an 18 um drain.
proc group {name type width length x y ends} {
    set patch [expr {min(100.0, 60.0 / ($width - 0.15))}]
    set vias {}
    foreach key {viadrn viasrc} parity {0 1} {
        set kinds {}
        foreach facing $ends index [lsearch -all $ends *] {
            if {$index % 2 == $parity && $facing ni $kinds} {lappend kinds $facing}
        }
        set value 0
        if {"up" in $kinds && "down" in $kinds} {
            set value 100
        } elseif {"up" in $kinds} {
            set value -$patch
        } elseif {"down" in $kinds} {
            set value +$patch
        }
        lappend vias $key $value
    }
    set fingers [expr {[llength $ends] - 1}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name w $width l $length nf $fingers m 1 guard 1 \
        topc 1 botc 0 conn_gates 0 set_x_to_guard 0.8 set_y_to_guard 0.6 {*}$vias
    set def [instance list celldef $name]
    load $def
    lassign [property FIXED_BBOX] fx1 fy1 fx2 fy2
    box -1000um -1000um 1000um 1000um
    select area
    set labels [dict create]
    foreach text [setlabel text] place [setlabel box] {
        dict set labels $text [list [grid [expr {[lindex $place 0] - $fx1 + $x}]] \
                                   [grid [expr {[lindex $place 1] - $fy1 + $y}]]]
    }
    select clear
    load gc_ota

    # Find the gates and strips from the labels
    if {$fingers == 1} {
        set gates [list [dict get $labels G]]
        set strips [list [dict get $labels D] [dict get $labels S]]
    } else {
        set gates {}
        for {set k 0} {$k < $fingers} {incr k} {lappend gates [dict get $labels G$k]}
        lassign [dict get $labels D0] sx sy
        set step [expr {[lindex $gates 1 0] - [lindex $gates 0 0]}]
        set strips {}
        for {set k 0} {$k <= $fingers} {incr k} {lappend strips [list [grid [expr {$sx + $k * $step}]] $sy]}
    }
    return [dict create gates $gates strips $strips width $width length $length \
        ring [list $x $y [grid [expr {$x + $fx2 - $fx1}]] [grid [expr {$y + $fy2 - $fy1}]]]]
}

# Give the strip nets of a group, each finger sharing one strip with the next
proc chain {devices} {
    lassign [lookup [lindex $devices 0]] drain - source
    foreach start [list [list $drain $source] [list $source $drain]] {
        set strips $start
        foreach device [lrange $devices 1 end] {
            lassign [lookup $device] drain - source
            if {[lindex $strips end] eq $drain} {
                lappend strips $source
            } elseif {[lindex $strips end] eq $source} {
                lappend strips $drain
            } else {
                set strips {}
                break
            }
        }
        if {$strips ne {}} {return $strips}
    }
    error "the fingers $devices share no strips"
}

# Tell where a strip's net goes: tied to the ring, up or down
proc facing {net ring up} {
    if {$net eq $ring && $net in {VDDA VSS}} {return tie}
    return [expr {$net in $up ? "up" : "down"}]
}

# Move placed groups and their recorded points
proc shift {members dx dy} {
    global placed
    foreach inst $members {
        select clear
        select cell $inst
        move e ${dx}um
        move n ${dy}um
        foreach key {gates strips} {
            set moved {}
            foreach point [dict get $placed($inst) $key] {
                lassign $point px py
                lappend moved [list [grid [expr {$px + $dx}]] [grid [expr {$py + $dy}]]]
            }
            dict set placed($inst) $key $moved
        }
        lassign [dict get $placed($inst) ring] x1 y1 x2 y2
        dict set placed($inst) ring [list [grid [expr {$x1 + $dx}]] [grid [expr {$y1 + $dy}]] [grid [expr {$x2 + $dx}]] [grid [expr {$y2 + $dy}]]]
    }
    select clear
}

# Find a device in the table
proc lookup {name} {
    global devices
    foreach {n drain gate source width length fingers} $devices {
        if {$n eq $name} {return [list $drain $gate $source [expr {$width / $fingers}] $length]}
    }
    error "no device $name"
}

# Rank a net by its side: 1 for side 1, 3 for side 2, 2 for neither
proc side {net} {
    set digits [regsub -all {[^0-9]} [lindex [split $net /] 0] ""]
    return [expr {$digits eq "1" ? 1 : $digits eq "2" ? 3 : 2}]
}

# Order nets by side
proc arrange {nets} {
    return [lsort -command {apply {{a b} {expr {[side $a] - [side $b]}}}} $nets]
}

# Leave a free track between side 1 and side 2 nets
proc spread {nets} {
    set result {}
    foreach net $nets {
        set last [lindex $result end]
        if {$last ne "" && [side $last] != 2 && [side $net] != 2 && [side $last] != [side $net]} {
            lappend result ""
        }
        lappend result $net
    }
    return $result
}

# List every order of a short list
proc orders {items} {
    if {[llength $items] < 2} {return [list $items]}
    set result {}
    foreach item $items {
        foreach rest [orders [lsearch -all -inline -exact -not $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
}

# Give the clearance between the ring centre lines of neighbouring rows
proc clearance {lower upper} {
    if {$lower eq "VSS" && $upper eq "VSS"} {return 1.5}
    if {$lower eq "VSS" || $upper eq "VSS"} {return 2.5}
    if {$lower ne $upper} {return 3.6}
    return 1.5
}

# Check the tables, then open an empty top cell
check_schematic $root/ip/gc_ota.spice
load gc_ota
tech unlock *
snap internal

# Place each row at y = 0
set r 0
foreach {row ring up tokens} $rows {
    set x 0
    set members {}
    set rings {}
    set centre ""
    set k 0
    foreach token $tokens {
        if {$token eq "@"} {
            set centre [expr {$x - ($gap + 0.3) / 2}]
            continue
        }
        if {[string index $token 0] eq "|"} {
            set ring [string range $token 1 end]
            set x [grid [expr {$x - $gap + $wellgap}]]
            continue
        }
        set type [expr {$ring eq "VSS" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set inst ${row}_$k
        if {[string index $token 0] eq "~"} {
            lassign [lookup [string range $token 1 end]] - - - width length
            set fingers [list $token]
            set strips [list $ring $ring]
            set gatenets [list $ring]
        } else {
            set fingers $token
            lassign [lookup [lindex $fingers 0]] - - - width length
            set strips [chain $fingers]
            set gatenets [lmap device $fingers {lindex [lookup $device] 1}]
        }
        set ends [lmap net $strips {facing $net $ring $up}]
        if {[string index $token 0] eq "~"} {set ends {tie tie}}
        set placed($inst) [group $inst $type $width $length $x 0 $ends]
        dict set placed($inst) fingers $fingers
        dict set placed($inst) stripnets $strips
        dict set placed($inst) gatenets $gatenets
        dict set placed($inst) body $ring
        lappend members $inst
        if {$ring ni $rings} {lappend rings $ring}
        set x [grid [expr {[lindex [dict get $placed($inst) ring] 2] + 0.3 + $gap}]]
        incr k
    }
    if {$centre eq ""} {set centre [expr {($x - 0.3 - $gap) / 2}]}
    shift $members [grid [expr {-$centre}]] 0
    set rowmembers($r) $members
    set rowrings($r) $rings
    set rowup($r) $up
    set height 0
    foreach inst $members {
        set height [expr {max($height, [lindex [dict get $placed($inst) ring] 3])}]
    }
    set rowheight($r) $height
    incr r
}
set nrows $r
puts "gc_ota: placed [array size placed] generated devices in $nrows rows"

# Collect the stubs
# Gates go up to channel r + 1. A strip goes up when its net is in the
# row's up list, which only an outer strip can do, else down to channel r.
# A strip on a supply ring is tied to the ring in metal1 instead; the tail
# ring of the input pair is a signal, so its strips get both.
set stubs {}
for {set r 0} {$r < $nrows} {incr r} {
    foreach channel [list $r [expr {$r + 1}]] {
        foreach group {below above} {
            if {![info exists nets($channel,$group)]} {set nets($channel,$group) {}}
        }
    }
    foreach inst $rowmembers($r) {
        set ring [dict get $placed($inst) body]
        set last [llength [dict get $placed($inst) gatenets]]
        foreach net [dict get $placed($inst) gatenets] index [lsearch -all [dict get $placed($inst) gatenets] *] {
            if {$net eq $ring} continue
            lappend stubs [list $inst gates $index $net [expr {$r + 1}] below]
            if {$net ni $nets([expr {$r + 1}],below)} {lappend nets([expr {$r + 1}],below) $net}
        }
        foreach net [dict get $placed($inst) stripnets] index [lsearch -all [dict get $placed($inst) stripnets] *] {
            if {$net in {VDDA VSS} && $net ne $ring} {error "$inst has $net off its ring"}
            if {$net eq $ring && ($net in {VDDA VSS} || [string match ~* [dict get $placed($inst) fingers]])} continue
            if {$net in $rowup($r)} {
                if {$index != 0 && $index != $last} {error "$inst: an inner strip of $net can't face up"}
                set channel [expr {$r + 1}]
                set group below
            } else {
                set channel $r
                set group above
            }
            lappend stubs [list $inst strips $index $net $channel $group]
            if {$net ni $nets($channel,$group)} {lappend nets($channel,$group) $net}
        }
    }
}

# Give the x of a stub: an outer strip going up sits 20 nm outwards, clear
# of the gate contact pad beside it
proc stubx {inst kind index group} {
    global placed
    set x [lindex [dict get $placed($inst) $kind] $index 0]
    if {$kind eq "strips" && $group eq "below"} {
        set x [expr {$index == 0 ? $x - 0.02 : $x + 0.02}]
    }
    return $x
}

# Order the tracks of each channel
# Differential nets sit next to the row that reaches them, so their stubs
# stay short, and the quiet nets (bias lines, enables, references)
# lie further out. Nets reached from both rows share one track. An order
# is taken only if no stub from below crosses or crowds a stub from above
# in metal2; where no order is free, the upper row is nudged sideways, and
# failing that each side gets its own track of the net, which the trunk
# joins.
proc crossing {c order} {
    global stubs
    foreach stub $stubs {
        lassign $stub inst kind index net channel group
        if {$channel != $c || $group ne "below"} continue
        set reach [lsearch -exact $order $net/below]
        if {$reach < 0} {set reach [lsearch -exact $order $net]}
        foreach other $stubs {
            lassign $other oinst okind oindex onet ochannel ogroup
            if {$ochannel != $c || $ogroup ne "above"} continue
            set start [lsearch -exact $order $onet/above]
            if {$start < 0} {set start [lsearch -exact $order $onet]}
            set apart [expr {abs([stubx $inst $kind $index $group] - [stubx $oinst $okind $oindex $ogroup])}]
            if {$start <= $reach && $apart < 0.45 && ($onet ne $net || $apart > 0.001)} {return 1}
        }
    }
    return 0
}

# Pick the quiet nets or the differential ones
proc quiet {nets} {
    return [lmap net $nets {expr {[side $net] == 2 ? $net : [continue]}}]
}
proc loud {nets} {
    return [lmap net $nets {expr {[side $net] != 2 ? $net : [continue]}}]
}

# Find an order of a channel's tracks, or split its shared nets
proc order_channel {c split} {
    global nets
    set shared [lmap net $nets($c,below) {expr {$net in $nets($c,above) ? $net : [continue]}}]
    set lower [arrange [lmap net $nets($c,below) {expr {$net in $shared ? [continue] : $net}}]]
    set upper [arrange [lmap net $nets($c,above) {expr {$net in $shared ? [continue] : $net}}]]
    if {$split} {
        set lower [arrange [concat $lower [lmap net $shared {string cat $net /below}]]]
        set upper [arrange [concat [lmap net $shared {string cat $net /above}] $upper]]
        return [spread [concat [loud $lower] [quiet $lower] [quiet $upper] [loud $upper]]]
    }
    foreach middle [orders [arrange $shared]] {
        foreach candidate [list \
                [concat [loud $lower] $middle [quiet $lower] [quiet $upper] [loud $upper]] \
                [concat [loud $lower] [quiet $lower] $middle [quiet $upper] [loud $upper]]] {
            set order [spread $candidate]
            if {![crossing $c $order]} {return $order}
        }
    }
    return ""
}

# Nudge the upper row sideways, by up to 3 um, until the channel has an order
for {set c 0} {$c <= $nrows} {incr c} {
    set order [order_channel $c 0]
    foreach dx {0.3 -0.6 0.9 -1.2 1.5 -1.8 2.1 -2.4 2.7 -3.0} {
        if {$order ne "" || $c == 0 || $c == $nrows} break
        shift $rowmembers($c) $dx 0
        set order [order_channel $c 0]
    }
    if {$order eq ""} {set order [order_channel $c 1]}
    set tracks($c) $order
}

# Stack the rows with their channels between them
set y 0
for {set r 0} {$r < $nrows} {incr r} {
    if {$r > 0} {
        set count [llength $tracks($r)]
        set height [expr {$count ? 2 * $edge + ($count - 1) * $pitch : 0}]
        foreach lower $rowrings([expr {$r - 1}]) {
            foreach upper $rowrings($r) {
                set height [expr {max($height, [clearance $lower $upper])}]
            }
        }
        set k 0
        foreach net $tracks($r) {
            if {$net ne ""} {set tracky($r,$net) [grid [expr {$y + $edge + $k * $pitch}]]}
            incr k
        }
        set y [grid [expr {$y + $height}]]
    }
    shift $rowmembers($r) 0 $y
    set rowbottom($r) $y
    set y [grid [expr {$y + $rowheight($r)}]]
}
set k 0
foreach net [lreverse $tracks(0)] {
    if {$net ne ""} {set tracky(0,$net) [grid [expr {-$edge - $k * $pitch}]]}
    incr k
}
set k 0
foreach net $tracks($nrows) {
    if {$net ne ""} {set tracky($nrows,$net) [grid [expr {$y + $edge + $k * $pitch}]]}
    incr k
}
foreach key [array names tracky] {
    lassign [split $key ,] channel net
    lappend nettracks([lindex [split $net /] 0]) $channel,$net
    set trackx($key) {}
}

# Draw the stubs in metal2 with a via onto the metal3 track
# A strip's stub starts at its via patch.
foreach stub $stubs {
    lassign $stub inst kind index net channel group
    set x [stubx $inst $kind $index $group]
    set y [lindex [dict get $placed($inst) $kind] $index 1]
    if {$kind eq "strips"} {
        set reach [expr {max(0, ([dict get $placed($inst) width] - 0.15) / 2 - 0.3)}]
        set y [expr {$group eq "above" ? $y - $reach : $y + $reach}]
    }
    set key $channel,$net
    if {![info exists tracky($key)]} {set key $channel,$net/$group}
    set ty $tracky($key)
    rect m2 [expr {$x - 0.1}] [expr {min($y, $ty - 0.16)}] [expr {$x + 0.1}] [expr {max($y, $ty + 0.16)}]
    via via2 $x $ty
    lappend trackx($key) $x
}

# Tie ring-net strips and dummy gates to the ring
# Short dummy gates get their pad grown to the metal2 minimum area.
foreach inst [array names placed] {
    set ring [dict get $placed($inst) body]
    lassign [dict get $placed($inst) ring] rx1 ry1 rx2 ry2
    foreach net [dict get $placed($inst) gatenets] point [dict get $placed($inst) gates] {
        if {$net ne $ring} continue
        lassign $point gx gy
        rect m1 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] $ry2
        if {[dict get $placed($inst) length] < 0.8} {
            rect m2 [expr {$gx - 0.14}] $gy [expr {$gx + 0.14}] [expr {$gy + 0.45}]
        }
    }
    foreach net [dict get $placed($inst) stripnets] point [dict get $placed($inst) strips] {
        if {$net ne $ring} continue
        lassign $point sx sy
        rect m1 [expr {$sx - 0.08}] $ry1 [expr {$sx + 0.08}] $sy
    }
}

# Join each net's tracks with a metal4 trunk
# A trunk starts at the median of its stubs and steps aside from the trunks
# already placed over the same span.
set trunks {}
foreach net [lsort [array names nettracks]] {
    if {[llength $nettracks($net)] < 2} continue
    set ys {}
    set xs {}
    foreach key $nettracks($net) {
        lappend ys $tracky($key)
        set xs [concat $xs $trackx($key)]
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set xs [lsort -real $xs]
    set start [grid [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.1) * 0.1}]]
    for {set step 0} {1} {incr step} {
        set x [grid [expr {$start + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        set free 1
        foreach {other ox oy1 oy2} $trunks {
            if {abs($x - $ox) < $spacing - 0.01 && $y1 < $oy2 + 1 && $y2 > $oy1 - 1} {set free 0; break}
        }
        if {$free} break
    }
    lappend trunks $net $x $y1 $y2
    rect m4 [expr {$x - $half}] [expr {$y1 - 0.16}] [expr {$x + $half}] [expr {$y2 + 0.16}]
    foreach key $nettracks($net) {
        via via3 $x $tracky($key)
        lappend trackx($key) $x
    }
}

# Draw the metal3 tracks
foreach key [array names tracky] {
    set xs [lsort -real $trackx($key)]
    set ty $tracky($key)
    set x1 [expr {[lindex $xs 0] - 0.16}]
    set x2 [expr {max([lindex $xs end] + 0.16, $x1 + 0.6)}]
    rect m3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
}

# Tie the rings of each row together and to the supply trunks
# The supplies run in metal2 on the right of the array.
set right 0
for {set r 0} {$r < $nrows} {incr r} {
    set right [expr {max($right, [lindex [dict get $placed([lindex $rowmembers($r) end]) ring] 2])}]
}
set supplyx(VSS) [grid [expr {$right + 1.5}]]
set supplyx(VDDA) [grid [expr {$right + 3.5}]]
foreach net {VSS VDDA} {
    set supplyy1($net) 1e9
    set supplyy2($net) -1e9
}
for {set r 0} {$r < $nrows} {incr r} {
    set y $rowbottom($r)
    set segments {}
    foreach inst $rowmembers($r) {
        lassign [dict get $placed($inst) ring] x1 - x2
        set ring [dict get $placed($inst) body]
        if {[llength $segments] && [lindex $segments end 0] eq $ring} {
            lset segments end 2 $x2
        } else {
            lappend segments [list $ring $x1 $x2]
        }
    }
    foreach segment $segments {
        lassign $segment ring x1 x2
        rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
        if {$ring ni {VSS VDDA}} continue
        if {$segment ne [lindex $segments end]} {error "row $r: the $ring ring is not the last on the right"}
        set sx $supplyx($ring)
        rect m1 $x2 [expr {$y - 0.15}] [expr {$sx + 0.5}] [expr {$y + 0.15}]
        foreach dx {-0.25 0.25} {
            via via1 [expr {$sx + $dx}] $y
        }
        set supplyy1($ring) [expr {min($supplyy1($ring), $y)}]
        set supplyy2($ring) [expr {max($supplyy2($ring), $y)}]
    }
}
foreach net {VSS VDDA} {
    rect m2 [expr {$supplyx($net) - 0.5}] [expr {$supplyy1($net) - 0.5}] [expr {$supplyx($net) + 0.5}] [expr {$supplyy2($net) + 0.5}]
}

# Label the ports on metal
set index 1
foreach net $ports {
    if {$net in {VSS VDDA}} {
        set x $supplyx($net)
        set y $supplyy1($net)
        set layer m2
    } else {
        set key [lindex $nettracks($net) 0]
        set x [lindex [lsort -real $trackx($key)] 0]
        set y $tracky($key)
        set layer m3
    }
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    select area label
    port make $index
    select clear
    incr index
}

# Write the cells and the GDS
select top cell
puts "gc_ota: [box width] x [box height] um, [expr {[llength $trunks] / 4}] trunks"
writeall force
gds write gc_ota
puts "gc_ota: wrote build/layout/gc_ota.mag, its generated cells and gc_ota.gds"
