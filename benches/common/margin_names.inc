* names of the entries of margin, in order
set margin_names = ( mirror_mv replica_mv cascode_mv replica_cascode_mv switch_mv replica_source_mv source_mv bias_source_mv second_stage_mv sink_diode_mv sink_mv sink_cascode_mv pg_diode_mv )
