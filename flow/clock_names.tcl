# clock tree synthesis names each buffer after its clock net, so the phase trees' buffers end in a bus index
# (clkbuf_0_ph_i[2]); OpenSTA's SPEF reader takes that for a bus bit and drops their pins' parasitics, so the
# brackets become underscores
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[string index $name end] eq "\]"} {
    $inst rename [string map {"\[" "_" "\]" "_"} $name]
  }
}
