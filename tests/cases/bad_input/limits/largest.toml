[limits]
reference_extracted_pct = 10
arc_error_pct = 99.999
arc_error_ps = 999.999
