# Edits to cells.spice, refused by the port check with NetlistError, or passing where marked.

[[case]]
name = "clkinv_8 as it is"
file = "cells.spice"
cell = "clkinv_8"
passes = true

[[case]]
name = "inv_1 as the driver as it is"
file = "cells.spice"
cell = "inv_1"
role = "driver"
passes = true

[[case]]
name = "output port missing"
file = "cells.spice"
cell = "clkinv_8"
edit = [{ pattern = '(\.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR) Y', replace = '\1' }]
says = [".subckt sky130_fd_sc_hd__clkinv_8", "(Y missing)"]

[[case]]
name = "input port missing"
file = "cells.spice"
cell = "clkinv_8"
edit = [{ pattern = '(\.subckt sky130_fd_sc_hd__clkinv_8) A ', replace = '\1 ' }]
says = [".subckt sky130_fd_sc_hd__clkinv_8", "(A missing)"]

[[case]]
name = "body rail missing"
file = "cells.spice"
cell = "clkinv_8"
edit = [{ pattern = '(\.subckt sky130_fd_sc_hd__clkinv_8 A VGND) VNB', replace = '\1' }]
says = ["(VNB missing)"]

[[case]]
name = "extra signal port"
file = "cells.spice"
cell = "clkinv_8"
edit = [{ pattern = '(\.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y)', replace = '\1 Z' }]
says = [".subckt sky130_fd_sc_hd__clkinv_8", "(Z extra)", "expected A Y VGND VNB VPB VPWR in any order"]

[[case]]
name = "port given twice in place of another"
file = "cells.spice"
cell = "clkinv_8"
edit = [{ pattern = '(\.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR) Y', replace = '\1 A' }]
says = ["Y missing, A given 2 times"]

[[case]]
name = "no subcircuit of the cell"
file = "cells.spice"
cell = "clkinv_8"
edit = [{ pattern = '\.subckt sky130_fd_sc_hd__clkinv_8 ', replace = '.subckt sky130_fd_sc_hd__clkinv_4 ' }]
says = ["no .subckt sky130_fd_sc_hd__clkinv_8"]

[[case]]
name = "ports in another order"
file = "cells.spice"
cell = "clkinv_8"
edit = [{ pattern = '(\.subckt sky130_fd_sc_hd__clkinv_8) A VGND VNB VPB VPWR Y', replace = '\1 Y VPWR VPB VNB VGND A' }]
passes = true

[[case]]
name = "ports on a continuation line with a parameter"
file = "cells.spice"
cell = "clkinv_8"
edit = [{ pattern = '(\.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB) VPB VPWR Y', replace = '\1\n+ VPB VPWR Y mult=1' }]
passes = true

[[case]]
name = "driver output missing"
file = "cells.spice"
cell = "inv_1"
role = "driver"
edit = [{ pattern = '(\.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR) Y', replace = '\1' }]
says = [".subckt sky130_fd_sc_hd__inv_1", "(Y missing)", "expected A Y VPWR VGND VPB VNB in any order"]

[[case]]
name = "subcircuit defined twice"
file = "cells.spice"
cell = "clkinv_8"
edit = [{ pattern = '(\.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y\n)', replace = '\1.ends\n\1' }]
says = [".subckt sky130_fd_sc_hd__clkinv_8 defined 2 times"]
