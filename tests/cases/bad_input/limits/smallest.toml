[limits]
reference_extracted_pct = 10
arc_error_pct = 1e-6
arc_error_ps = 1e-6
