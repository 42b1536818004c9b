# HOLIF layout flow (Magic + netgen + KLayout, IHP SG13G2)

Every step is a Tcl script, runs from the repo root, writes only under
`build/<cell>/<step>/`, prints one `PASS:`/`FAIL:` line and exits non-zero on FAIL.

| step | command |
| --- | --- |
| build, Magic drc(full), GDS, LVS extraction | `tclsh flow/magic_build.tcl <layout.tcl> <cell>` |
| GDS post-step (EXTBlock over rppd) | `tclsh flow/gds_post.tcl <cell>` |
| KLayout DRC (deep, extra rules, `--no_density`) | `tclsh flow/klayout_drc.tcl <cell> [gds]` |
| netgen LVS | `tclsh flow/netgen_lvs.tcl <cell> <schematic.spice>` |
| KLayout LVS (CDL made from the schematic) | `tclsh flow/klayout_lvs.tcl <cell> <schematic.spice> [gds]` |
| Magic PEX, flat, `c` or `rc` | `tclsh flow/pex.tcl <layout.tcl> <cell> c\|rc [schematic.spice]` |
| PNG | `tclsh flow/render.tcl <cell> [width]` |
| all sign-off steps for a cell | `tclsh flow/run_cell.tcl <layout.tcl> <cell> <schematic.spice>` |
| every subckt of a netlist | `tclsh flow/run_block.tcl <layout.tcl> <schematic.spice> [cell ...]` |
| flow self-test (clean cell passes, planted faults fail) | `tclsh flow/testcell/selftest.tcl` |

Downconverter: `tclsh flow/run_block.tcl blocks/downconverter/layout/build.tcl blocks/downconverter/downconverter.spice`

Layout style (`flow/lib/layout.tcl`): parts of a subckt in one row, one Metal2
track per net above them, straight Metal3 risers from every terminal, port
risers to the top edge labelled with the port name. Children are placed like
devices, so hierarchy needs no extra router. Sizes (w, l, ng) are read from the
netlist at build time.

Measured quirks handled in the scripts (Magic 8.3.629):
- In one session, `gds write` or a DRC run makes the rppd device vanish from a
  later extraction, and a DRC run drops the pSD over the rppd body from a later
  GDS: magic_build.tcl extracts, then writes GDS, then runs DRC.
- Magic's MIM.e check does not see TopMetal1 leaving a MIM as connected, so the
  cap top plate leaves through TopVia2/TopMetal2 and lands on a TopMetal1 island.
- Generator MOS with full-coverage S/D vias at l=0.5 violate M2.b: viasrc/viadrn 70.
- Magic's Slt.c (TopMetal1 wider than 30 um needs slots) fires on cap_cmim
  larger than 30 um (the generator's own limit); the KLayout deck does not check it.
