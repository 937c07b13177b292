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
    XMfold1            cell1          fold_gate  VSS            24     6     4
    XMfold2            cell2          fold_gate  VSS            24     6     4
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
    XMp1_cascode       GP1            VCASP      p1_drain       18     1     2
    XMp2_diode         p2_drain       GP2        VDDA           4.2    1.1   1
    XMp2_cascode       GP2            VCASP      p2_drain       18     1     2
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
# fingers share their strips, and -DEVICE turns a single device round. |NET
# gives the devices after it another ring net, @ marks the point placed at
# x = 0 (else the row is centred) and ^ aligns the row at its top. ~DEVICE
# is a dummy of that device's finger size with every terminal on the ring
# net, which LVS drops.
# GP and the cell nodes each lie in one channel, reached by short rows from
# both sides, because their capacitance sets most of gm's excess phase. The
# fold sinks and the GP cascodes share their drain strips, which halves the
# junction on those nodes. The references part the squarer halves, and the
# I_X mirror order (common centroid, diode in the middle) and the turned
# input-pair fingers keep every cell1 strip from facing a cell2 strip.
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
    pstack   VDDA {GP1 GP2} {
        ^ XMenable_p
        XMp1_out_cascode XMp1_feed_cascode {XMp1_cascode XMp1_cascode} XMclamp_gp1
        ~XMp1_out XMp1_out XMp1_diode XMp1_feed @ XMp2_feed XMp2_diode XMp2_out ~XMp2_out
        XMclamp_gp2 {XMp2_cascode XMp2_cascode} XMp2_feed_cascode XMp2_out_cascode
    }
    core     VSS  {cell1 cell2 square_drain1 square_drain2 vref vref_mid} {
        ~XMsquare_b1 -XMsquare_b1 XMsquare_k1 {XMsquare_c1 XMsquare_a1} XMref_top @
        XMref_bottom {XMsquare_a2 XMsquare_c2} -XMsquare_k2 XMsquare_b2 ~XMsquare_b2
        |VDDA ~XMix1 {XMix1 XMix2} {XMix2 XMix} {XMix XMix1} {XMix1 XMix2} ~XMix1
    }
    input    VSS  {tail fold_gate vref} {
        XMclamp_vref XMclamp_fold ~XMfold1 {XMfold1 XMfold1 XMfold2 XMfold2} @ XMfold_diode
        {XMfold2 XMfold2 XMfold1 XMfold1} ~XMfold1
        |tail ~XMin1 XMin1 -XMin2 XMin2 -XMin1 ~XMin1
    }
    bias_a   VDDA {bias_p} {
        XMswitch_iy XMswitch_ix XMclamp_ix XMswitch_ib XMclamp_bias
        ~XMtail {XMtail XMtail} {XMtail XMtail} {XMbias XMfold_feed}
        {XMtail XMtail} {XMtail XMtail} ~XMtail
    }
    bias_b   VDDA {bias_p} {
        ~XMtail {XMtail XMtail} {XMtail XMtail} {XMfold_feed XMbias}
        {XMtail XMtail} {XMtail XMtail} ~XMtail
    }
}

# Devices with their gate contacts at the bottom, so that their gates join
# the channel below: the PMOS cascodes, clamps and inverter keep VCASP and
# EN out of the GP channel, and the I_X mirror keeps ix_gate off the cell
# nodes.
set flipped {
    XMenable_p XMclamp_gp1 XMclamp_gp2 XMp1_cascode XMp2_cascode XMp1_out_cascode
    XMp2_out_cascode XMp1_feed_cascode XMp2_feed_cascode XMix XMix1 XMix2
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
            if {[string index $token 0] in {~ | @ ^}} continue
            foreach device [string trimleft $token -] {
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
# A group of fingers shares its diffusion strips, and each finger has its
# own gate contact, on top or, when flipped, at the bottom. Each strip gets
# a short via1 patch at the end where its stub leaves, or none when tied to
# the ring, and the ring stands off the device. Full-length via stripes and
# a close ring add about 3 fF to an 18 um drain.
proc group {name type width length x y ends flip} {
    set patch [expr {min(100.0, 60.0 / ($width - 0.15))}]
    set vias {}
    foreach key {viadrn viasrc} parity {0 1} {
        set kinds [lsort -unique [lmap facing $ends index [lsearch -all $ends *] {expr {$index % 2 == $parity ? $facing : [continue]}}]]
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
        topc [expr {!$flip}] botc $flip conn_gates 0 set_x_to_guard 0.8 set_y_to_guard 0.6 {*}$vias
    load [instance list celldef $name]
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
    return [dict create gates $gates strips $strips width $width length $length flip $flip \
        ring [list $x $y [grid [expr {$x + $fx2 - $fx1}]] [grid [expr {$y + $fy2 - $fy1}]]]]
}

# Give the strip nets of a group, each finger sharing one strip with the next
# Fingers share their drains where they can, to keep the drain junction small.
proc chain {devices} {
    lassign [lookup [lindex $devices 0]] drain - source
    set starts [list [list $drain $source] [list $source $drain]]
    if {[llength $devices] > 1} {set starts [lreverse $starts]}
    foreach start $starts {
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

# Move placed groups and their recorded points
proc shift {members dx dy} {
    global placed
    foreach inst $members {
        select clear
        select cell $inst
        move e ${dx}um
        move n ${dy}um
        foreach key {gates strips} {
            dict set placed($inst) $key [lmap point [dict get $placed($inst) $key] {
                list [grid [expr {[lindex $point 0] + $dx}]] [grid [expr {[lindex $point 1] + $dy}]]
            }]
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
    set digits [regsub -all {[^0-9]} $net ""]
    return [expr {$digits eq "1" ? 1 : $digits eq "2" ? 3 : 2}]
}

# Order nets by side
proc arrange {nets} {
    return [lsort -command {apply {{a b} {expr {[side $a] - [side $b]}}}} $nets]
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
        if {$token in {@ ^}} {
            if {$token eq "@"} {set centre [expr {$x - ($gap + 0.3) / 2}]}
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
            set ends {tie tie}
        } else {
            set fingers [string trimleft $token -]
            lassign [lookup [lindex $fingers 0]] - - - width length
            set strips [chain $fingers]
            if {[string index $token 0] eq "-"} {set strips [lreverse $strips]}
            set gatenets [lmap device $fingers {lindex [lookup $device] 1}]
            set ends [lmap net $strips {expr {$net eq $ring && $net in {VDDA VSS} ? "tie" : $net in $up ? "up" : "down"}}]
        }
        set flip [expr {[string trimleft [lindex $fingers 0] ~] in $flipped}]
        set placed($inst) [group $inst $type $width $length $x 0 $ends $flip]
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
    set height [tcl::mathfunc::max {*}[lmap inst $members {lindex [dict get $placed($inst) ring] 3}]]
    set rowheight($r) $height
    set rowtie($r) 0
    if {"^" in $tokens} {
        foreach inst $members {
            shift $inst 0 [grid [expr {$height - [lindex [dict get $placed($inst) ring] 3]}]]
        }
        set rowtie($r) $height
    }
    incr r
}
set nrows $r
puts "gc_ota: placed [array size placed] generated devices in $nrows rows"

# Collect the stubs
# Gates go to the channel on their contact side, up to channel r + 1 or
# down to channel r. A strip goes up when its net is in the row's up list,
# else down, and an inner strip can't leave on the gate side. A strip on a
# supply ring is tied to the ring in metal1 instead. The tail ring of the
# input pair is a signal, so its strips get both.
set stubs {}
for {set r 0} {$r < $nrows} {incr r} {
    foreach inst $rowmembers($r) {
        set ring [dict get $placed($inst) body]
        set flip [dict get $placed($inst) flip]
        set gatenets [dict get $placed($inst) gatenets]
        set stripnets [dict get $placed($inst) stripnets]
        foreach net $gatenets index [lsearch -all $gatenets *] {
            if {$net ne $ring} {lappend stubs [list $inst gates $index $net [expr {$flip ? $r : $r + 1}] [expr {$flip ? "above" : "below"}]]}
        }
        foreach net $stripnets index [lsearch -all $stripnets *] {
            if {$net in {VDDA VSS} && $net ne $ring} {error "$inst has $net off its ring"}
            if {$net eq $ring && ($net in {VDDA VSS} || [string match ~* [dict get $placed($inst) fingers]])} continue
            set up [expr {$net in $rowup($r)}]
            if {$up != $flip && $index != 0 && $index != [llength $gatenets]} {error "$inst: an inner strip of $net can't leave on the gate side"}
            lappend stubs [list $inst strips $index $net [expr {$up ? $r + 1 : $r}] [expr {$up ? "below" : "above"}]]
        }
    }
}
for {set c 0} {$c <= $nrows} {incr c} {
    set nets($c,below) {}
    set nets($c,above) {}
}
foreach stub $stubs {
    lassign $stub inst kind index net channel group
    if {$net ni $nets($channel,$group)} {lappend nets($channel,$group) $net}
}

# Give the x of a stub: an outer strip leaving on the gate side sits 20 nm
# outwards, clear of the gate contact pad beside it
proc stubx {inst kind index group} {
    global placed
    set x [lindex [dict get $placed($inst) $kind] $index 0]
    if {$kind eq "strips" && ($group eq "below") != [dict get $placed($inst) flip]} {
        set x [expr {$index == 0 ? $x - 0.02 : $x + 0.02}]
    }
    return $x
}

# List each channel's stubs as net, side of the channel and x
proc collect {} {
    global stubs chanstubs nrows
    for {set c 0} {$c <= $nrows} {incr c} {set chanstubs($c) {}}
    foreach stub $stubs {
        lassign $stub inst kind index net channel group
        lappend chanstubs($channel) $net $group [stubx $inst $kind $index $group]
    }
}
collect

# Place a metal4 trunk for each net on more than one channel
# A trunk starts at the median of its stubs and steps aside from the trunks
# already placed over the same channels.
for {set c 0} {$c <= $nrows} {incr c} {
    foreach net [lsort -unique [concat $nets($c,below) $nets($c,above)]] {lappend netchannels($net) $c}
}
set trunks {}
foreach net [lsort [array names netchannels]] {
    if {[llength $netchannels($net)] < 2} continue
    set c1 [lindex $netchannels($net) 0]
    set c2 [lindex $netchannels($net) end]
    set xs {}
    foreach {other group x} [concat {*}[lmap c $netchannels($net) {set chanstubs($c)}]] {
        if {$other eq $net} {lappend xs $x}
    }
    set xs [lsort -real $xs]
    set start [grid [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.1) * 0.1}]]
    for {set step 0} {1} {incr step} {
        set x [grid [expr {$start + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        set free 1
        foreach {other ox oc1 oc2} $trunks {
            if {abs($x - $ox) < $spacing - 0.01 && $c1 <= $oc2 && $c2 >= $oc1} {set free 0}
        }
        if {$free} break
    }
    lappend trunks $net $x $c1 $c2
    set trunkx($net) $x
}

# Give the span of a net's track in a channel
proc span {c net} {
    global chanstubs trunkx
    set xs [lmap {other group x} $chanstubs($c) {expr {$other eq $net ? $x : [continue]}}]
    if {[info exists trunkx($net)]} {lappend xs $trunkx($net)}
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    return [list $x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, $x1 + 0.6)}]]
}

# Tell whether a net may go on track s of a channel
# It must clear the track's nets by 0.5 um and leave a track free to a net
# of the other side that runs beside it for more than 3 um.
proc fits {c net s slots} {
    lassign [span $c $net] x1 x2
    foreach k [list [expr {$s - 1}] $s [expr {$s + 1}]] {
        foreach other [lindex $slots $k] {
            lassign [span $c $other] ox1 ox2
            if {$k == $s && $x1 < $ox2 + 0.5 && $x2 > $ox1 - 0.5} {return 0}
            if {$k != $s && [side $net] * [side $other] == 3 && min($x2, $ox2) - max($x1, $ox1) > 3} {return 0}
        }
    }
    return 1
}

# Pack a channel's nets onto as few tracks as it needs, or give none
# A stub from below must end under every stub from above that lies within
# 0.45 um of it in metal2, so its net takes a lower track. Otherwise the
# differential nets sit next to the row that reaches them, the nets reached
# from both rows between them and the quiet nets further out. A quiet net
# from below takes the lowest track it fits, often the free track between
# the two sides, and the enables come last.
proc pack {c} {
    global nets chanstubs
    set enables [lmap net {EN enable_n} {expr {$net in [concat $nets($c,below) $nets($c,above)] ? $net : [continue]}}]
    set shared [lmap net $nets($c,below) {expr {$net in $nets($c,above) && $net ni $enables ? $net : [continue]}}]
    set lower [lmap net $nets($c,below) {expr {$net in [concat $shared $enables] ? [continue] : $net}}]
    set upper [lmap net $nets($c,above) {expr {$net in [concat $shared $enables] ? [continue] : $net}}]
    set low [lmap net $lower {expr {[side $net] == 2 ? $net : [continue]}}]
    set order [concat [arrange [lmap net $lower {expr {[side $net] != 2 ? $net : [continue]}}]] [arrange $shared] \
        [lmap net $upper {expr {[side $net] == 2 ? $net : [continue]}}] \
        [arrange [lmap net $upper {expr {[side $net] != 2 ? $net : [continue]}}]] $low $enables]
    foreach net $order {dict set under $net {}}
    foreach {net group x} $chanstubs($c) {
        foreach {other ogroup ox} $chanstubs($c) {
            set apart [expr {abs($x - $ox)}]
            if {$group ne "below" || $ogroup ne "above" || $apart >= 0.45} continue
            if {$other eq $net && $apart > 0.001} {return ""}
            if {$other ne $net} {dict lappend under $other $net}
        }
    }
    set slots {}
    set slot [dict create]
    while {[dict size $slot] < [llength $order]} {

        # Take the first net left, or else the first net that must lie under it
        set net [lindex [lmap n $order {expr {[dict exists $slot $n] ? [continue] : $n}}] 0]
        set path {}
        while {[set wait [lmap n [dict get $under $net] {expr {[dict exists $slot $n] ? [continue] : $n}}]] ne ""} {
            if {$net in $path} {return ""}
            lappend path $net
            set net [lindex $wait 0]
        }
        set s [expr {$net in $low ? 0 : max(0, [llength $slots] - 1)}]
        foreach n [dict get $under $net] {set s [expr {max($s, [dict get $slot $n] + 1)}]}
        while {![fits $c $net $s $slots]} {incr s}
        while {[llength $slots] <= $s} {lappend slots {}}
        lset slots $s [concat [lindex $slots $s] [list $net]]
        dict set slot $net $s
    }
    return $slots
}

# Pack the channels, nudging the upper row sideways by up to 3 um where its
# stubs leave no order
for {set c 0} {$c <= $nrows} {incr c} {
    set tracks($c) [pack $c]
    foreach dx {0.3 -0.6 0.9 -1.2 1.5 -1.8 2.1 -2.4 2.7 -3.0} {
        if {$tracks($c) ne "" || $c == 0 || $c == $nrows} break
        shift $rowmembers($c) $dx 0
        collect
        set tracks($c) [pack $c]
    }
    if {$tracks($c) eq ""} {error "channel $c has no free order of its tracks"}
}

# Stack the rows with their channels between them
# Channel 0 lies under the array, so its tracks end 0.7 um below row 0.
set y 0
for {set r 0} {$r <= $nrows} {incr r} {
    set count [llength $tracks($r)]
    set height [expr {$count ? 2 * $edge + ($count - 1) * $pitch : 0}]
    if {$r > 0 && $r < $nrows} {
        foreach lower $rowrings([expr {$r - 1}]) {
            foreach upper $rowrings($r) {set height [expr {max($height, [clearance $lower $upper])}]}
        }
    }
    set base [expr {$r ? $y + $edge : -$edge - ($count - 1) * $pitch}]
    foreach track $tracks($r) index [lsearch -all $tracks($r) *] {
        foreach net $track {set tracky($r,$net) [grid [expr {$base + $index * $pitch}]]}
    }
    if {$r == $nrows} break
    if {$r > 0} {set y [grid [expr {$y + $height}]]}
    shift $rowmembers($r) 0 $y
    set rowbottom($r) $y
    set y [grid [expr {$y + $rowheight($r)}]]
}
foreach key [array names tracky] {
    lappend nettracks([lindex [split $key ,] 1]) $key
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
    set ty $tracky($channel,$net)
    rect m2 [expr {$x - 0.1}] [expr {min($y, $ty - 0.16)}] [expr {$x + 0.1}] [expr {max($y, $ty + 0.16)}]
    via via2 $x $ty
    lappend trackx($channel,$net) $x
}

# Tie ring-net strips and dummy gates to the ring
# Strips reach the ring away from the gate contacts and dummy gates towards
# them. Short dummy gates get their pad grown to the metal2 minimum area.
foreach inst [array names placed] {
    set ring [dict get $placed($inst) body]
    set flip [dict get $placed($inst) flip]
    lassign [dict get $placed($inst) ring] rx1 ry1 rx2 ry2
    foreach net [dict get $placed($inst) gatenets] point [dict get $placed($inst) gates] {
        if {$net ne $ring} continue
        lassign $point gx gy
        set end [expr {$flip ? $ry1 : $ry2}]
        rect m1 [expr {$gx - 0.1}] [expr {min($gy, $end)}] [expr {$gx + 0.1}] [expr {max($gy, $end)}]
        if {[dict get $placed($inst) length] < 0.8} {
            set pad [expr {$flip ? $gy - 0.45 : $gy + 0.45}]
            rect m2 [expr {$gx - 0.14}] [expr {min($gy, $pad)}] [expr {$gx + 0.14}] [expr {max($gy, $pad)}]
        }
    }
    foreach net [dict get $placed($inst) stripnets] point [dict get $placed($inst) strips] {
        if {$net ne $ring} continue
        lassign $point sx sy
        set end [expr {$flip ? $ry2 : $ry1}]
        rect m1 [expr {$sx - 0.08}] [expr {min($sy, $end)}] [expr {$sx + 0.08}] [expr {max($sy, $end)}]
    }
}

# Draw the trunks
foreach {net x c1 c2} $trunks {
    set ys [lmap key $nettracks($net) {set tracky($key)}]
    rect m4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
    foreach key $nettracks($net) {
        via via3 $x $tracky($key)
        lappend trackx($key) $x
    }
}

# Draw the metal3 tracks
foreach key [array names tracky] {
    set xs [lsort -real $trackx($key)]
    set x1 [expr {[lindex $xs 0] - 0.16}]
    set x2 [expr {max([lindex $xs end] + 0.16, $x1 + 0.6)}]
    rect m3 $x1 [expr {$tracky($key) - $half}] $x2 [expr {$tracky($key) + $half}]
}

# Tie the rings of each row together and to the supply trunks
# The supplies run in metal2, VSS on the left of the array and VDDA on the
# right, so a row's VSS ring must come first and its VDDA ring last.
set rings [concat {*}[lmap inst [array names placed] {dict get $placed($inst) ring}]]
set supplyx(VSS) [grid [expr {[tcl::mathfunc::min {*}[lmap {x1 y1 x2 y2} $rings {set x1}]] - 1.5}]]
set supplyx(VDDA) [grid [expr {[tcl::mathfunc::max {*}[lmap {x1 y1 x2 y2} $rings {set x2}]] + 1.5}]]
for {set r 0} {$r < $nrows} {incr r} {
    set y [expr {$rowbottom($r) + $rowtie($r)}]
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
        set sx $supplyx($ring)
        if {$segment ne [lindex $segments [expr {$ring eq "VSS" ? 0 : "end"}]]} {error "row $r: the $ring ring is not at its supply's end"}
        set from [expr {$ring eq "VSS" ? $sx - 0.5 : $x2}]
        rect m1 $from [expr {$y - 0.15}] [expr {$ring eq "VSS" ? $x1 : $sx + 0.5}] [expr {$y + 0.15}]
        foreach dx {-0.25 0.25} {via via1 [expr {$sx + $dx}] $y}
        lappend supplyy($ring) $y
    }
}
foreach net {VSS VDDA} {
    set supplyy($net) [lsort -real $supplyy($net)]
    rect m2 [expr {$supplyx($net) - 0.5}] [expr {[lindex $supplyy($net) 0] - 0.5}] [expr {$supplyx($net) + 0.5}] [expr {[lindex $supplyy($net) end] + 0.5}]
}

# Label the ports on metal
set index 1
foreach net $ports {
    if {$net in {VSS VDDA}} {
        lassign [list $supplyx($net) [lindex $supplyy($net) 0] m2] x y layer
    } else {
        set key [lindex $nettracks($net) 0]
        lassign [list [lindex [lsort -real $trackx($key)] 0] $tracky($key) m3] x y layer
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
