# Put the kolm_dbl rows back and check both supply grids. Every row goes
# back as R0: a kolm cell is the same on its rails either way up, but the
# detailed placer gives a kit cell that lands on a kolm_dbl row the row's
# orientation, and on an MX row a kit cell's VPWR meets a VGND rail.
set block [ord::get_db_block]
foreach row $::kolm_rows {
    lassign $row name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y R0 $direction $count $spacing
}
puts "post_pdn: [llength $::kolm_rows] kolm_dbl rows restored"

foreach net {VSS VDD} {
    check_power_grid -net $net
}
