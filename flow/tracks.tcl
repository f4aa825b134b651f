# The platform's tracks miss the cells' pin grid. Every routing layer gets the site's pitches
# instead, counted from the first row.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set origin [[lindex [$block getRows] 0] getOrigin]
set x_pitch 0.48
set y_pitch 0.42
set x_offset [expr {([lindex $origin 0] % round($x_pitch * $dbu)) / double($dbu)}]
set y_offset [expr {([lindex $origin 1] % round($y_pitch * $dbu)) / double($dbu)}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
make_tracks TopMetal1
make_tracks TopMetal2
