[limits]
reference_extracted_pct = 10
arc_error_pct = 100
arc_error_ps = 2
