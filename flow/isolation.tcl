# Isolation of the core's outputs in tcam_seq

# Keep the resizer off the floating inputs
# Only the nets are marked, because a dont_touch instance is left out of the global
# connections and its supply pins would stay open.
set floating [get_nets {core_search core_write core_addr[*] core_hit core_valid core_full}]
set gates [get_cells iso_*]
if {[llength $floating] != 9 || [llength $gates] != 9} {
  error "isolation: found [llength $floating] core input nets and [llength $gates] iso_* cells, expected 9 of each"
}
set_dont_touch $floating
puts "isolation: dont_touch on [llength $floating] core input nets"
