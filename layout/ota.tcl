# ----------------------------------------------------------------------
# ota.tcl  draws the OTA with its trim DAC in Magic
# ----------------------------------------------------------------------

# ======================================================================
# Device table
# ======================================================================
# W is the total width in um; every unit is drawn as its own subcell
# with the given fingers, so each finger is W / (units * fingers) wide.
# Bodies go to vss (n, nl) or vdd (p).

set devices {
    MB1    n   4     2     1  1  ibias          ibias          vss
    MB2    n   2     2     1  1  pbias          ibias          vss
    MB3    p   8     2     1  1  pbias          pbias          vdd
    MB4    n   1     2     1  1  pcascode       ibias          vss
    MB5    p   1.2   6     1  1  pcascode       pcascode       vdd
    MB6    p   2     2     1  1  ncascode       pbias          vdd
    MB7    n   0.5   10    1  1  ncascode       ncascode       vss
    MB8    p   16    4     2  1  buffer_cascode pbias_low      vdd
    MB9    n   1     4     1  1  buffer_cascode buffer_cascode vc_replica
    MB10   n   8     1     1  1  vdd            buffer_gate    vc_replica
    MB13   n   4.5   12    1  1  vc_replica     ibias          vss
    MB14   n   4.5   12    1  1  pbias_low      ibias          vss
    MB15   p   32    4     4  1  pbias_low      pbias_low      vdd
    MB16   p   32    4     4  1  nbias_low      pbias_low      vdd
    MB17   n   16    8     2  1  nbias_low      nbias_low      vss
    MB11   p   2     2     1  1  buffer_gate    pbias          vdd
    MB12   n   0.5   8     1  1  buffer_gate    buffer_gate    vss
    MBF    p   6     12    1  1  fold_bias      fold_bias      vdd
    MBFN   n   16    8     2  1  fold_bias      nbias_low      vss
    MT     n   2     2     1  1  tail           ibias          vss
    M1A    nl  60    1     1  12 fold_right     inp            tail
    M1B    nl  60    1     1  12 fold_left      inn            tail
    MTL    p   96    12    2  4  fold_left      fold_bias      vdd
    MTR    p   96    12    2  4  fold_right     fold_bias      vdd
    MCL    p   32    0.5   4  1  mirror_gate    pcascode       fold_left
    MCR    p   32    0.5   4  1  v1             pcascode       fold_right
    MNCL   n   2     0.5   1  1  mirror_gate    ncascode       mirror_left
    MNL    n   16    8     1  2  mirror_left    mirror_gate    vss
    MNCR   n   2     0.5   1  1  v1             ncascode       mirror_right
    MNR    n   16    8     1  2  mirror_right   mirror_gate    vss
    MRP    n   160   1     20 1  replica        buffer_gate    replica_source
    MRPC   n   60    0.5   8  1  fold_left      buffer_cascode replica
    MRPS   n   45    12    1  10 replica_source ibias          vss
    MG1    n   160   1     20 1  buffer1        buffer_gate    vc
    MGC1   n   60    0.5   8  1  fold_right     buffer_cascode buffer1
    MG2    n   128   1     16 1  buffer2        buffer_gate    vc
    MGC2   n   48    0.5   6  1  stage2_fold    buffer_cascode buffer2
    MGS    n   81    12    1  18 vc             ibias          vss
    M2     n   6     2     1  1  stage2_gate    v1             vss
    MP2D   p   30    2     4  1  stage2_gate    stage2_gate    vdd
    MP2O   p   30    2     4  1  stage2_fold    stage2_gate    vdd
    MP2I   p   64    2     8  1  stage2_fold    pbias          vdd
    MP2C   p   48    0.5   6  1  v2             pcascode       stage2_fold
    MS2C   n   4     1     1  1  v2             ncascode       sink2
    MS2    n   8.8   2     1  1  sink2          ibias          vss
    MFT    n   4     2     1  1  ff_tail        ibias          vss
    MFP    nl  20    1     4  1  stage2_fold    inp            ff_tail
    MFN    nl  20    1     4  1  vdd            inn            ff_tail
    MON    n   30    0.5   4  1  out            v2             vss
    MOP    p   100   0.5   5  2  out            pgate          vdd
    MQP    p   5     0.5   1  1  pgate_bias     pgate_bias     vdd
    MQN    n   2     2     1  1  pgate_bias     ibias          vss
    MEIP   p   1     0.5   1  1  en_b           en             vdd
    MEIN   n   0.5   0.5   1  1  en_b           en             vss
    MEP    p   1     0.5   1  1  pgate          en             vdd
    MEN    n   1     0.5   1  1  v2             en_b           vss
    MEV    n   1     0.5   1  1  v1             en_b           vss
    MDR    p   2.08  13    1  1  dac_cascode    pbias          vdd
    MDRC   p   2     1     1  1  dac_ref        pcascode       dac_cascode
    MDB    p   2     1     1  1  dac_boost      pbias          vdd
    MDBS   n   1     0.5   1  1  dac_boost      boost_on       dac_ref
    MDP    p   0.42  20    1  1  boost_on       pbias          vdd
    MDS    n   19.2  4     2  1  boost_on       dac_ref        vss
    MVI    p   0.42  2     1  1  clamp_drive    pbias          vdd
    MVD    n   1.7   0.5   1  1  clamp_drive    v2             vss
    MVF    nl  4     0.5   1  1  vdd            clamp_drive    v2
    MVE    n   0.5   0.5   1  1  clamp_drive    en_b           vss
}

# Trim DAC, one line per role; {b} is the bit, and W, L and fingers may
# be expressions of it
set dac_devices {
    MIP{b}a  p   0.84  0.15  1  1  trim_n{b}  trim{b}    vdd
    MIN{b}a  n   0.42  0.15  1  1  trim_n{b}  trim{b}    vss
    MIP{b}b  p   0.84  0.15  1  1  trim_p{b}  trim_n{b}  vdd
    MIN{b}b  n   0.42  0.15  1  1  trim_p{b}  trim_n{b}  vss
    MSL{b}   n   0.42  0.15  1  1  fold_left  trim_p{b}  sum{b}
    MSR{b}   n   0.42  0.15  1  1  fold_right trim_n{b}  sum{b}
    MC{b}    n   0.42*(1<<{b})  1  max(1,(1<<{b})/8)  1  sum{b}  ncascode  unit{b}
}
set dac_bits      7
set dac_unit      {n 6 20}
set dac_reference 16

# MIM top plate first, then bottom; res_high_po ends, then body
set capacitors {
    CC   54  54  vc   out
    CB   48  48  v2   pgate
    CBG  45  45  buffer_gate vss
    CO1  45  45  v1   vss
    CO2  22  22  v2   damp
    CBC  22  22  buffer_cascode vss
}
set resistors {
    RB   0.35  215   5  pgate  pgate_bias
    RD   0.35  30    5  damp   vss
}

set ports {vdd vss inp inn out ibias en trim6 trim5 trim4 trim3 trim2 trim1 trim0}

# ======================================================================
# Placement
# ======================================================================
# Rows from top to bottom. A name places the next unit of that device;
# dummy:NAME places a tied-off copy of its unit, and room:W leaves W um
# free. Brackets in consecutive rows enclose one guard ring and must
# open at the same place. The DAC array goes last.

set rows {
    {MB3 MB5 MB6 MB8 MB15 MB16 MB11 MQP MP2D MP2O MDR MDRC MBF MEIP MEP MDB MDP
     MCL MCR MP2I MP2C MOP MOP MVI DACP}
    {dummy:MTL MTL MTR MTR MTL MTL MTR MTR MTL dummy:MTL}
    {[ dummy:M1A M1A M1B M1B M1A M1A M1B M1B M1A M1A M1B M1B M1A dummy:M1A ]
     dummy:MFP MFP DACN}
    {[ dummy:M1A M1B M1A M1A M1B M1B M1A M1A M1B M1B M1A M1A M1B dummy:M1A ]
     dummy:MFN MFN dummy:MNL MNL MNR MNR MNL dummy:MNL MNCL MNCR MT MFT
     MB1 MB2 MB4 MB7 MB9 MB12 MQN M2 MS2 MS2C MB17 MBFN MEIN MEN MEV MDBS MDS MVD MVF MVE}
    {dummy:MGS MGS MRPS MGS MGS MRPS MGS MGS MRPS MGS MGS MRPS MGS MRPS MGS MB13 dummy:MGS}
    {dummy:MGS MGS MRPS MGS MRPS MGS MGS MRPS MGS MGS MRPS MGS MGS MRPS MGS MB14 dummy:MGS}
    {MG1 MG2 MRP MB10 MGC1 MGC2 MRPC MON}
    {CC room:74 CB CO1 CO2 CBG RB RD CBC}
}

# ======================================================================
# Geometry, um
# ======================================================================
set device_gap      0.6
set passive_gap     2.0
set track_pitch     0.5
set track_width     0.32
set channel_edge    0.8
set spine_pitch     0.7
set spine_width     0.4
set spine_margin    3.0
set drop_width      0.23
set guard_margin    0.6
set guard_clearance 1.6

set grid 200.0
proc iu {value} { return [expr {int(round($value * $::grid))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
               [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contact stacks, drawn sizes of Magic's sky130 rules
proc mcon_at {x y} {
    square li $x $y 0.17
    square mcon $x $y 0.17
    square m1 $x $y 0.29
}
proc via1_at {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}
proc via2_at {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}
proc via3_at {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.44
    square via3 $x $y 0.32
}

# ======================================================================
# Netlist expansion
# ======================================================================
array set size {}
array set nets {}
array set placed {}

foreach {name model width length fingers units drain gate source} $devices {
    set size($name) [list $model $width $length $fingers $units]
    set nets($name) [list $drain $gate $source]
    set placed($name) 0
}
for {set bit 0} {$bit < $dac_bits} {incr bit} {
    foreach {name model width length fingers units drain gate source} $dac_devices {
        set map [list "{b}" $bit]
        set name [string map $map $name]
        set size($name) [list $model [expr [string map $map $width]] [expr [string map $map $length]] \
                             [expr [string map $map $fingers]] $units]
        set nets($name) [list [string map $map $drain] [string map $map $gate] [string map $map $source]]
        set placed($name) 0
    }
}

proc body_net {model} { return [expr {$model eq "p" ? "vdd" : "vss"}] }

# ======================================================================
# Trim DAC array
# ======================================================================
# The 127 units and the reference units fill a square core, one spare
# slot is a dummy, and a ring of dummies surrounds it. Slots are taken in
# point-symmetric pairs about the centre, nearest first, and each pair
# goes to the group furthest behind its share, so every bit spreads from
# the middle to the edge.

set groups {}
lappend groups [list dac0 2]
for {set bit 1} {$bit < $dac_bits} {incr bit} { lappend groups [list unit$bit [expr {1 << $bit}]] }
lappend groups [list reference $dac_reference]
set slots [expr {(1 << $dac_bits) + $dac_reference}]
set side [expr {int(ceil(sqrt($slots)))}]
if {$side % 2} { incr side }

set pairs {}
set centre [expr {($side - 1) / 2.0}]
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        set index [expr {$row * $side + $column}]
        set mirror [expr {($side - 1 - $row) * $side + ($side - 1 - $column)}]
        if {$index > $mirror} continue
        set dy [expr {$row - $centre}]
        set dx [expr {$column - $centre}]
        lappend pairs [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $index $mirror]
    }
}
set pairs [lsort -real -index 1 $pairs]
set pairs [lsort -real -index 0 $pairs]

array set left {}
foreach group $groups { set left([lindex $group 0]) [expr {[lindex $group 1] / 2}] }
array set slot {}
foreach pair $pairs {
    set best ""
    set best_share -1.0
    foreach group $groups {
        lassign $group label count
        if {$left($label) == 0} continue
        set share [expr {double($left($label)) / ($count / 2)}]
        if {$share > $best_share} { set best $label; set best_share $share }
    }
    if {$best eq ""} {
        set slot([lindex $pair 2]) dummy
        set slot([lindex $pair 3]) dummy
        continue
    }
    incr left($best) -1
    if {$best eq "dac0"} {
        set slot([lindex $pair 2]) unit0
        set slot([lindex $pair 3]) dummy
    } else {
        set slot([lindex $pair 2]) $best
        set slot([lindex $pair 3]) $best
    }
}

lassign $dac_unit unit_model unit_width unit_length
set size(DACUNIT) [list $unit_model $unit_width $unit_length 1 1]
set dac_rows {}
for {set row -1} {$row <= $side} {incr row} {
    set tokens {}
    for {set column -1} {$column <= $side} {incr column} {
        if {$column == -1} { lappend tokens \[ }
        if {$row < 0 || $column < 0 || $row == $side || $column == $side} {
            lappend tokens dummy:DACUNIT
            continue
        }
        set kind $slot([expr {$row * $side + $column}])
        switch $kind {
            dummy     { lappend tokens dummy:DACUNIT }
            reference { lappend tokens dac:dac_ref:dac_ref }
            default   { lappend tokens dac:$kind:dac_ref }
        }
    }
    lappend tokens \]
    lappend dac_rows $tokens
}

set dac_p {}
set dac_n {}
for {set bit 0} {$bit < $dac_bits} {incr bit} {
    lappend dac_p MIP${bit}a MIP${bit}b
    lappend dac_n MIN${bit}a MIN${bit}b MSL${bit} MSR${bit} MC${bit}
}

set cap_names {}
foreach {name width length top bottom} $capacitors { lappend cap_names $name }
set res_names {}
foreach {name width length segments end_a end_b} $resistors { lappend res_names $name }

set all_rows {}
foreach row $rows {
    set tokens {}
    foreach token $row {
        if {$token eq "DACP"} {
            lappend tokens {*}$dac_p
        } elseif {$token eq "DACN"} {
            lappend tokens {*}$dac_n
        } elseif {$token in $cap_names} {
            lappend tokens cap:$token
        } elseif {$token in $res_names} {
            lappend tokens res:$token
        } else {
            lappend tokens $token
        }
    }
    lappend all_rows $tokens
}
foreach row $dac_rows { lappend all_rows $row }

# ======================================================================
# Cell generation
# ======================================================================
load ota
units internal
box values 0 0 0 0
array set generated {}
set instance_count 0

# Each distinct device is generated once; further copies are instances
# of the same cell.
proc device_cell {kind parameters} {
    global generated instance_count
    set key "$kind $parameters"
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$kind gen[incr instance_count] {*}$parameters
        set cell [instance list celldef gen$instance_count]
        select cell gen$instance_count
        delete
        load $cell
        select top cell
        set outline [box values]
        load ota
        set ring [cellname list property $cell FIXED_BBOX]
        set outline_um {}
        foreach value $outline { lappend outline_um [expr {$value / $::grid}] }
        set ring_um {}
        foreach value $ring { lappend ring_um [expr {$value / $::grid}] }
        set generated($key) [list $cell $outline_um $ring_um]
    }
    return $generated($key)
}

# getcell puts the lower left corner of the cell's FIXED_BBOX at the box
proc place_cell {cell name x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell
    identify $name
}

proc mos_kind {model} {
    return [dict get {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8} $model]
}

# ======================================================================
# Terminals
# ======================================================================
# A terminal is {net layer x y direction}: up terminals rise to the
# channel above their row, down terminals fall to the channel below.

# Positions follow sky130::mos_draw: strips at a pitch of L + 0.29 with a
# drain first, gate contacts under the diffusion, ring from FIXED_BBOX.
# Under L = 0.26 the generator alternates gate contacts, which the single
# strap below cannot reach.
proc mos_terminals {model width length fingers ring drain gate source body} {
    if {$fingers > 1 && $length < 0.26} {
        error "fingers of L = $length alternate their gate contacts; draw them as units"
    }
    set gate_to_contact [expr {$model eq "p" ? 0.32 : 0.275}]
    set centre [expr {($gate_to_contact + 0.035) / 2.0}]
    set pitch [expr {$length + 0.29}]
    set terminals {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {($strip - $fingers / 2.0) * $pitch}]
        set net [expr {$strip % 2 ? $source : $drain}]
        lappend terminals [list $net m1 $x $centre up]
    }
    set pad [expr {$centre - $width / 2.0 - $gate_to_contact}]
    set first [expr {(0.5 - $fingers / 2.0) * $pitch}]
    set last [expr {($fingers - 0.5 - $fingers / 2.0) * $pitch}]
    lappend terminals [list $gate strap $first $pad $last]
    lappend terminals [list $gate m1 $first $pad down]
    lappend terminals [list $body ring [lindex $ring 0] [lindex $ring 3] up]
    return $terminals
}

# a snake of odd length ends top right and bottom left
proc res_terminals {length segments ring end_a end_b body} {
    if {$segments % 2 == 0} { error "res_high_po needs an odd segment count" }
    set pitch 0.83
    set half [expr {($segments - 1) / 2.0}]
    set y [expr {$length / 2.0 - 1.08}]
    return [list \
        [list $end_a contact [expr {$half * $pitch}] $y up] \
        [list $end_b contact [expr {-$half * $pitch}] [expr {-$y}] down] \
        [list $body ring [lindex $ring 0] [lindex $ring 3] up]]
}

# top plate metal4 on the left, bottom plate strip on the right
proc cap_terminals {width length top bottom} {
    set left [expr {-$width / 2.0 - 0.73}]
    set right [expr {$width / 2.0 - 0.73}]
    return [list \
        [list $top m4 [expr {$left + 0.75}] [expr {$length / 2.0 - 0.6}] up] \
        [list $bottom m4 [expr {$right + 1.4}] 0 up]]
}

# ======================================================================
# Row contents
# ======================================================================
# Each entry: instance name, cell kind, parameters, terminals relative
# to the cell origin.

set row_items {}
set dummy_count 0
foreach row $all_rows {
    set items {}
    foreach token $row {
        if {$token in {[ ]}} {
            lappend items [list $token]
            continue
        }
        if {[string match room:* $token]} {
            lappend items [list room [string range $token 5 end]]
            continue
        }
        if {[string match cap:* $token]} {
            set name [string range $token 4 end]
            foreach {cap width length top bottom} $capacitors {
                if {$cap ne $name} continue
                set parameters [list w $width l $length wmax 60 lmax 60]
                set terminals [cap_terminals $width $length $top $bottom]
                lappend items [list $name sky130_fd_pr__cap_mim_m3_1 $parameters $terminals]
            }
            continue
        }
        if {[string match res:* $token]} {
            set name [string range $token 4 end]
            foreach {res width length segments end_a end_b} $resistors {
                if {$res ne $name} continue
                # Magic extracts every bend of the snake 2.6 squares short, so
                # the segments are drawn that much longer.
                set segment [expr {($length + ($segments - 1) * 2.6 * $width) / double($segments)}]
                set segment [expr {round($segment * 200) / 200.0}]
                set parameters [list l $segment nx $segments snake 1]
                lappend items [list $name sky130_fd_pr__res_high_po_0p35 $parameters \
                    [list res $segment $segments $end_a $end_b vss]]
            }
            continue
        }
        if {[string match dummy:* $token]} {
            set name [string range $token 6 end]
            lassign $size($name) model width length fingers units
            set body [body_net $model]
            set nets_used [list $body $body $body]
            set instance_name DUMMY[incr dummy_count]
        } elseif {[string match dac:* $token]} {
            lassign [split $token :] - drain gate
            lassign $size(DACUNIT) model width length fingers units
            set nets_used [list $drain $gate vss]
            set instance_name DAC[incr dummy_count]
        } else {
            set name $token
            lassign $size($name) model width length fingers units
            set nets_used $nets($name)
            set instance_name ${name}_[incr placed($name)]
        }
        set finger_width [expr {$width / double($units * $fingers)}]
        set finger_width [expr {round($finger_width * 200) / 200.0}]
        set parameters [list w $finger_width l $length nf $fingers guard 1 topc 0 botc 1]
        lappend items [list $instance_name [mos_kind $model] $parameters \
            [list mos $model $finger_width $length $fingers {*}$nets_used [body_net $model]]]
    }
    lappend row_items $items
}

foreach name [array names placed] {
    if {$name eq "DACUNIT"} continue
    lassign $size($name) model width length fingers units
    if {$placed($name) != $units} {
        error "$name placed $placed($name) times, table has $units units"
    }
}

# ======================================================================
# Generation and terminal lists
# ======================================================================
set row_cells {}
foreach items $row_items {
    set cells {}
    foreach item $items {
        lassign $item name kind parameters spec
        if {$name in {[ ]}} {
            lappend cells [list $name]
            continue
        }
        if {$name eq "room"} {
            lappend cells $item
            continue
        }
        lassign [device_cell $kind $parameters] cell outline ring
        switch [lindex $spec 0] {
            mos {
                lassign $spec - model width length fingers drain gate source body
                set terminals [mos_terminals $model $width $length $fingers $ring $drain $gate $source $body]
            }
            res {
                lassign $spec - length segments end_a end_b body
                set terminals [res_terminals $length $segments $ring $end_a $end_b $body]
            }
            default { set terminals $spec }
        }
        lappend cells [list $name $cell $outline $terminals [string match *pfet* $kind] $ring]
    }
    lappend row_cells $cells
}

# ======================================================================
# Columns
# ======================================================================
# Rows start at the left edge. Each entry of cell_left is the left edge
# of a cell's outline, of a room, or of a ring's contents.

set row_count [llength $row_cells]
set right_edge 0.0
for {set row 0} {$row < $row_count} {incr row} {
    set x 0.0
    set previous ""
    set lefts {}
    foreach cell [lindex $row_cells $row] {
        set kind [lindex $cell 0]
        if {$kind eq "\["} {
            set x [expr {$x + $guard_clearance}]
            lappend lefts $x
            set previous ""
        } elseif {$kind eq "\]"} {
            lappend lefts [expr {$x - $device_gap}]
            set x [expr {$x + $guard_clearance}]
            set previous ""
        } elseif {$kind eq "room"} {
            lappend lefts $x
            set x [expr {$x + [lindex $cell 1]}]
            set previous ""
        } else {
            lassign $cell name def outline terminals pfet ring
            lassign $outline x1 y1 x2 y2
            # copies of one cell share the tap of their rings
            if {$def eq $previous && [llength $ring] == 4} {
                set overlap [expr {($x2 - $x1) - ([lindex $ring 2] - [lindex $ring 0])}]
                set x [expr {$x - $device_gap - $overlap}]
            }
            set previous $def
            lappend lefts $x
            set passive [expr {[string match *cap_mim* $def] || [string match *res_high* $def]}]
            set x [expr {$x + $x2 - $x1 + ($passive ? $passive_gap : $device_gap)}]
        }
    }
    set cell_left($row) $lefts
    set right_edge [expr {max($right_edge, $x)}]
}

proc origin_x {left outline} {
    return [expr {round(($left - [lindex $outline 0]) * 200) / 200.0}]
}

# drops of one row that leave in one direction, as {net x}, less the
# metal4 drops of the MIM plates
proc row_drops {row direction} {
    global row_cells cell_left
    set drops {}
    foreach cell [lindex $row_cells $row] left $cell_left($row) {
        if {[llength $cell] <= 2} continue
        set origin [origin_x $left [lindex $cell 2]]
        foreach terminal [lindex $cell 3] {
            if {[lindex $terminal end] ne $direction || [lindex $terminal 1] eq "m4"} continue
            lappend drops [list [lindex $terminal 0] [expr {$origin + [lindex $terminal 2]}]]
        }
    }
    return $drops
}

# ======================================================================
# Channels
# ======================================================================
# Channel k lies above row k. Its lower tracks take the up terminals of
# row k, its upper tracks the down terminals of row k - 1, and a net
# used from both sides gets one track between the two groups. Tracks are
# listed from the top.

# Among the shared tracks an up drop and a down drop overlap in height
# when the down drop's track lies lower, so where two such drops of
# different nets meet in x, the down drop's net is put above.
set drop_clearance 0.5
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set lower {}
    set upper {}
    set up_drops {}
    set down_drops {}
    if {$channel < $row_count} {
        foreach cell [lindex $row_cells $channel] {
            foreach terminal [lindex $cell 3] {
                if {[lindex $terminal end] eq "up" && [lindex $terminal 0] ni $lower} {
                    lappend lower [lindex $terminal 0]
                }
            }
        }
        set up_drops [row_drops $channel up]
    }
    if {$channel > 0} {
        foreach cell [lindex $row_cells [expr {$channel - 1}]] {
            foreach terminal [lindex $cell 3] {
                if {[lindex $terminal end] eq "down" && [lindex $terminal 0] ni $upper} {
                    lappend upper [lindex $terminal 0]
                }
            }
        }
        set down_drops [row_drops [expr {$channel - 1}] down]
    }
    set shared {}
    foreach net $lower { if {$net in $upper} { lappend shared $net } }

    array unset above
    foreach net $shared { set above($net) {} }
    foreach up $up_drops {
        lassign $up low_net low_x
        if {$low_net ni $shared} continue
        foreach down $down_drops {
            lassign $down high_net high_x
            if {$high_net ni $shared || $high_net eq $low_net} continue
            if {abs($high_x - $low_x) < $drop_clearance && $high_net ni $above($low_net)} {
                lappend above($low_net) $high_net
            }
        }
    }
    set sorted {}
    while {[llength $sorted] < [llength $shared]} {
        set next ""
        foreach net $shared {
            if {$net in $sorted} continue
            set free 1
            foreach other $above($net) { if {$other ni $sorted} { set free 0 } }
            if {$free} { set next $net; break }
        }
        if {$next eq ""} { error "channel $channel: drops of shared nets cross in both orders" }
        lappend sorted $next
    }

    set order {}
    foreach net $upper { if {$net ni $lower} { lappend order $net } }
    lappend order {*}$sorted
    foreach net $lower { if {$net ni $upper} { lappend order $net } }
    set channel_nets($channel) $order
}

# ======================================================================
# Floor plan
# ======================================================================
set y 0.0
set mim_rows {}
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set count [llength $channel_nets($channel)]
    set top [expr {$y - $channel_edge}]
    set index 0
    foreach net $channel_nets($channel) {
        set track_y($channel,$net) [expr {$top - $index * $track_pitch}]
        incr index
    }
    set y [expr {$top - max($count - 1, 0) * $track_pitch - $channel_edge}]
    if {$channel == $row_count} break

    set cells [lindex $row_cells $channel]
    set height 0.0
    foreach cell $cells {
        if {[llength $cell] <= 2} continue
        lassign [lindex $cell 2] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set bottom [expr {$y - $height}]
    set well {}
    set mim_row {}
    set placed_row {}
    set guard($channel) {}
    foreach cell $cells edge $cell_left($channel) {
        if {[lindex $cell 0] eq "\["} {
            set guard($channel) [list $edge $bottom]
            continue
        }
        if {[lindex $cell 0] eq "\]"} {
            lappend guard($channel) $edge [expr {$bottom + $height}]
            continue
        }
        if {[lindex $cell 0] eq "room"} continue
        lassign $cell name def outline terminals pfet ring
        lassign $outline x1 y1 x2 y2
        set origin_x [origin_x $edge $outline]
        set origin_y [expr {round(($bottom - $y1) * 200) / 200.0}]
        place_cell $def $name [expr {$origin_x + [lindex $ring 0]}] [expr {$origin_y + [lindex $ring 1]}]
        if {$pfet} {
            if {$well eq ""} {
                set well [list $edge $bottom $edge $bottom]
            }
            lset well 2 [expr {$edge + $x2 - $x1}]
            lset well 3 [expr {max([lindex $well 3], $bottom + $y2 - $y1)}]
        }
        if {[string match *cap_mim* $def]} { set mim_row [list $bottom [expr {$bottom + $height}]] }
        lappend placed_row [list $origin_x $origin_y $terminals]
    }
    # one well under the whole PMOS row, so no two wells sit closer than
    # their spacing rule
    if {$well ne ""} { rect nwell {*}$well }
    if {$mim_row ne ""} { lappend mim_rows $mim_row }
    set row_placed($channel) $placed_row
    set y $bottom
}

# ======================================================================
# Guard rings
# ======================================================================
# The kit's ring procedure draws a p+ tap ring with its own contacts and
# local interconnect; a corner contact takes it to vss in the channel
# above its first row.

proc guard_ring {x1 y1 x2 y2} {
    set parameters [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    box values [iu [expr {($x1 + $x2) / 2.0}]] [iu [expr {($y1 + $y2) / 2.0}]] \
               [iu [expr {($x1 + $x2) / 2.0}]] [iu [expr {($y1 + $y2) / 2.0}]]
    set snap_saved [snap]
    snap internal
    sky130::guard_ring $width $height $parameters
    snap $snap_saved
}

set open ""
for {set row 0} {$row <= $row_count} {incr row} {
    set span [expr {$row < $row_count ? $guard($row) : {}}]
    if {$span ne "" && $open eq ""} {
        set open $row
        set ring_box $span
    } elseif {$span ne ""} {
        lassign $ring_box x1 y1 x2 y2
        lassign $span u1 v1 u2 v2
        set ring_box [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
    }
    if {$span eq "" && $open ne ""} {
        lassign $ring_box x1 y1 x2 y2
        set x1 [expr {$x1 - $guard_margin}]
        set y1 [expr {$y1 - $guard_margin}]
        set x2 [expr {$x2 + $guard_margin}]
        set y2 [expr {$y2 + $guard_margin}]
        guard_ring $x1 $y1 $x2 $y2
        lappend row_placed($open) [list 0 0 [list [list vss ring $x1 $y2 up]]]
        set open ""
    }
}

# ======================================================================
# Drops
# ======================================================================
array set track_span {}
array set terminal_x {}
set via_stacks {}
proc extend_track {channel net x} {
    global track_span
    if {[info exists track_span($channel,$net)]} {
        lassign $track_span($channel,$net) low high
        set track_span($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set track_span($channel,$net) [list $x $x]
    }
}

proc drop {layer x from to} {
    switch $layer {
        m1 {
            set half [expr {$::drop_width / 2.0}]
            rect m1 [expr {$x - $half}] $from [expr {$x + $half}] $to
            via1_at $x $to
        }
        m4 {
            rect m4 [expr {$x - 0.22}] $from [expr {$x + 0.22}] $to
            via3_at $x $to
            via2_at $x $to
        }
    }
}

for {set row 0} {$row < $row_count} {incr row} {
    foreach cell $row_placed($row) {
        lassign $cell origin_x origin_y terminals
        foreach terminal $terminals {
            set net [lindex $terminal 0]
            set kind [lindex $terminal 1]
            set x [expr {$origin_x + [lindex $terminal 2]}]
            set y [expr {$origin_y + [lindex $terminal 3]}]
            if {$kind eq "strap"} {
                set x2 [expr {$origin_x + [lindex $terminal 4]}]
                rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
                continue
            }
            set channel [expr {[lindex $terminal end] eq "up" ? $row : $row + 1}]
            set target $track_y($channel,$net)
            switch $kind {
                ring    { mcon_at $x $y; drop m1 $x $y $target }
                contact { mcon_at $x $y; drop m1 $x $y $target }
                m1      { drop m1 $x $y $target }
                m4      { drop m4 $x $y $target; lappend via_stacks [list $x $target] }
            }
            extend_track $channel $net $x
            if {$kind ne "ring"} { lappend terminal_x($net) $x }
        }
    }
}

# ======================================================================
# Tracks and spines
# ======================================================================
# A net with tracks in more than one channel gets a vertical spine in
# metal3. Ports, and nets whose spine would cross the MIM plates, take
# spines east of the rows. Every other spine runs over the rows at the
# median of its terminals, which keeps nodes such as vc short.

array set channel_count {}
array set net_span {}
foreach key [array names track_span] {
    lassign [split $key ,] channel net
    incr channel_count($net)
    set y $track_y($channel,$net)
    if {[info exists net_span($net)]} {
        lassign $net_span($net) bottom top
        set net_span($net) [list [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
    } else {
        set net_span($net) [list $y $y]
    }
}
set spine_nets {}
set east_nets {}
foreach net [lsort [array names channel_count]] {
    if {$channel_count($net) == 1 && $net ni $ports} continue
    lappend spine_nets $net
    lassign $net_span($net) bottom top
    set crossing 0
    foreach span $mim_rows {
        if {$bottom < [lindex $span 1] && $top > [lindex $span 0]} { set crossing 1 }
    }
    if {$crossing || $net in $ports} { lappend east_nets $net }
}
foreach net $ports {
    if {$net ni $spine_nets} { error "port $net has no terminal" }
}

set spine_x0 [expr {$right_edge + $spine_margin}]
set index 0
foreach net $east_nets {
    set spine_x($net) [expr {$spine_x0 + $index * $spine_pitch}]
    incr index
}

# longest spines first, each moved off its median in steps of one pitch
# until it clears the spines already placed and the MIM via stacks
proc spine_clear {x bottom top} {
    global placed_spines via_stacks spine_pitch
    foreach spine $placed_spines {
        lassign $spine u low high
        if {abs($u - $x) < $spine_pitch && $bottom < $high + 1.0 && $top > $low - 1.0} { return 0 }
    }
    foreach stack $via_stacks {
        lassign $stack u v
        if {abs($u - $x) < 0.8 && $v > $bottom - 1.0 && $v < $top + 1.0} { return 0 }
    }
    return 1
}
set local_nets {}
foreach net $spine_nets {
    if {$net in $east_nets} continue
    lassign $net_span($net) bottom top
    lappend local_nets [list $net [expr {$top - $bottom}]]
}
set placed_spines {}
foreach entry [lsort -real -decreasing -index 1 $local_nets] {
    set net [lindex $entry 0]
    lassign $net_span($net) bottom top
    set xs [lsort -real $terminal_x($net)]
    set median [lindex $xs [expr {[llength $xs] / 2}]]
    set median [expr {round($median * 200) / 200.0}]
    set spine_x($net) ""
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$median + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
        if {$x > 1.0 && $x < $right_edge && [spine_clear $x $bottom $top]} {
            set spine_x($net) $x
            break
        }
    }
    if {$spine_x($net) eq ""} { error "no place for the spine of $net" }
    lappend placed_spines [list $x $bottom $top]
}

array set spine_span {}
foreach key [array names track_span] {
    lassign [split $key ,] channel net
    lassign $track_span($key) low high
    set y $track_y($channel,$net)
    if {[info exists spine_x($net)]} {
        set low [expr {min($low, $spine_x($net))}]
        set high [expr {max($high, $spine_x($net))}]
        via2_at $spine_x($net) $y
        if {[info exists spine_span($net)]} {
            lassign $spine_span($net) bottom top
            set spine_span($net) [list [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
        } else {
            set spine_span($net) [list $y $y]
        }
    }
    set half [expr {$track_width / 2.0}]
    rect m2 [expr {$low - $half}] [expr {$y - $half}] [expr {$high + $half}] [expr {$y + $half}]
}

foreach net $spine_nets {
    lassign $spine_span($net) bottom top
    set half [expr {$spine_width / 2.0}]
    set x $spine_x($net)
    rect m3 [expr {$x - $half}] [expr {$bottom - 0.3}] [expr {$x + $half}] [expr {$top + 0.3}]
}

# ======================================================================
# Ports
# ======================================================================
set index 0
foreach net $ports {
    lassign $spine_span($net) bottom top
    set x $spine_x($net)
    set half [expr {$spine_width / 2.0}]
    box values [iu [expr {$x - $half}]] [iu [expr {$top - 0.3}]] [iu [expr {$x + $half}]] [iu [expr {$top + 0.3}]]
    label $net n metal3
    port make [incr index]
}

# ======================================================================
# Output
# ======================================================================
select top cell
set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output
gds write $output/ota.gds
puts "ota: [llength $spine_nets] spines ([llength $east_nets] east), [array size generated] device cells, drawn into $output/ota.gds"
quit -noprompt
