# ======================================================================
# natrim_shielded_route_ex.tcl    shielded route between two inverters
# ======================================================================

# each inverter keeps its NMOS in a p+ ring and its PMOS in an n-well ring
set groups {}
foreach role {driver load} {
    lappend groups \
        [list cell natrim_shielded_route_ex_$role model sky130_fd_pr__nfet_g5v0d10v5 band {0 3} ring {kind ptap net VSS}] \
        [list cell natrim_shielded_route_ex_$role model sky130_fd_pr__pfet_g5v0d10v5 band {0 3} ring {kind nwell net VDD}]
}
natrim::block_record natrim_shielded_route_ex \
    {natrim_shielded_route_ex_route natrim_shielded_route_ex_driver natrim_shielded_route_ex_load} $groups

set route [natrim::shielded_route {
    cell natrim_shielded_route_ex_route path {{0 0} {20 0} {20 10}}
    width 0.4 gap 0.3 shield_width 0.5 net SIG shield VSS
}]
set gates {}
foreach role {driver load} {
    dict set gates $role [natrim::logic_cell [list \
        cell natrim_shielded_route_ex_$role gate inv drive 1 wn 1 wp 2 l 0.5]]
}

natrim::new_cell natrim_shielded_route_ex
natrim::place natrim_shielded_route_ex_route

# The driver's output and the load's input sit on the channel line of
# each inverter, level with the route's ends, 2 um clear of its shields.
set driver [dict get $gates driver]
set load   [dict get $gates load]
lassign [dict get $driver bbox] - - driver_x2
lassign [dict get $load bbox] load_x1
set channel [lindex [dict get $driver pins A] 1]
set offsets [dict create \
    driver [list [expr {-2000 - $driver_x2}] [expr {-$channel}]] \
    load   [list [expr {23000 - $load_x1}] [expr {12000 - $channel}]]]
foreach role {driver load} {
    lassign [dict get $offsets $role] dx dy
    box values 0 0 0 0
    getcell natrim_shielded_route_ex_$role child 0 0 parent [natrim::iu $dx] [natrim::iu $dy]
    select clear
}

# a pin or ring box of an inverter in block coordinates, nm
proc placed_pin {gates offsets role net} {
    lassign [dict get $gates $role pins $net] x y
    lassign [dict get $offsets $role] dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc placed_ring {gates offsets role index} {
    lassign [in_nm [dict get [lindex [dict get $gates $role rings] $index] outer]] x1 y1 x2 y2
    lassign [dict get $offsets $role] dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# SIG on metal 2 from the driver's output to the route, and from the
# route's far end to the load's input
lassign [placed_pin $gates $offsets driver Y] yx yy
natrim::rect m2 [expr {$yx - 160}] -200 0 200
lassign [placed_pin $gates $offsets load A] ax ay
natrim::rect m2 19800 10000 20200 [expr {$ay + 200}]
natrim::rect m2 19800 [expr {$ay - 200}] [expr {$ax + 160}] [expr {$ay + 200}]

# VSS rings strapped on metal 1 into the route's floor
lassign [placed_ring $gates $offsets driver 0] x1 y1 x2 y2
natrim::rect m1 [expr {$x2 - 500}] [expr {$y2 - 500}] 500 [expr {$y2 + 200}]
lassign [placed_ring $gates $offsets load 0] x1 y1 x2 y2
natrim::rect m1 20500 [expr {$y1 + 1000}] [expr {$x1 + 500}] [expr {$y1 + 1500}]

# VDD rings joined over the top, clear of the route
lassign [placed_ring $gates $offsets driver 1] dx1 dy1 dx2 dy2
lassign [placed_ring $gates $offsets load 1] lx1 ly1 lx2 ly2
set top [expr {$ly2 + 3000}]
set left [expr {$dx1 + 1000}]
set right [expr {$lx1 + 1500}]
natrim::rect m1 $left [expr {$dy2 - 500}] [expr {$left + 500}] $top
natrim::rect m1 $right [expr {$ly2 - 500}] [expr {$right + 500}] $top
natrim::rect m1 $left [expr {$top - 500}] [expr {$right + 500}] $top
natrim::pin VDD m1 $left [expr {$top - 500}] [expr {$left + 500}] $top

# ports: the driver's input, the load's output and the shield
foreach {net role pin} {IN driver A OUT load Y} {
    lassign [placed_pin $gates $offsets $role $pin] px py
    natrim::rect m1 [expr {$px - 160}] [expr {$py - 190}] [expr {$px + 160}] [expr {$py + 190}]
    natrim::pin $net m1 [expr {$px - 160}] [expr {$py - 190}] [expr {$px + 160}] [expr {$py + 190}]
}
foreach item [dict get $route pins] {
    lassign $item net layer x1 y1 x2 y2
    if {$net ne "VSS"} continue
    natrim::rect $layer $x1 $y1 $x2 $y2
    natrim::pin $net $layer $x1 $y1 $x2 $y2
}
finish natrim_shielded_route_ex
