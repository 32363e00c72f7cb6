# Ovela

Ovela is a library of sense-amplifier flip-flops for the IHP SG13G2 process. The cells sit on the 0.48 um by 3.78 um CoreSite of sg13g2_stdcell, share its rails and wells, and abut its cells on either side. The circuits follow "Data-Dependant Sense-Amplifier Flip-Flop for Low Power Applications". A 16-bit synchronous counter, placed and routed with the kit's cells, will show where the data-dependent cells save power against an all-SAFF build and against sg13g2_dfrbp_1.

Every layout is drawn by a Tcl script that drives Magic with the kit's technology file. Every cell is meant to ship with a CDL netlist, a LEF abstract, Verilog with a specify block, Liberty from the project's own ngspice runs on the extracted netlist, and a one-page datasheet.

## Cells

| Cell | Pins | Function | State |
|---|---|---|---|
| ovela_saff_1 | D, CLK, Q, Q_N | Rising-edge D flip-flop: a precharged sense amplifier with an always-on bridge (MN6), a NAND SR latch and buffered outputs | drawn, 22 sites, clean in DRC, LVS and abutment (`signoff run signoff/ovela.toml`) |
| ovela_ddsaff_1 | D, CLK, Q, Q_N | Rising-edge D flip-flop whose sense amplifier stays idle while D equals Q | planned |
| ovela_pgen_1 | CLK, P | One high pulse on P for every rising edge of CLK, shared by up to eight PGDD-FFs | planned |
| ovela_pgddff_1 | D, P, Q, Q_N | D flip-flop that samples on the pulse from ovela_pgen_1 | planned |

None of the cells has a reset. The counter clears synchronously through kit gates. A dual-edge SAFF and a scan DD-SAFF follow the first four cells.

Two rules for the cells still to come are fixed already. The DD-SAFF hold must be characterised twice at every clock slew: for a capturing edge, and for an edge where D equals Q and D moves just after it, which must leave Q unchanged. The larger of the two is the stated hold. The counter's pgdd build must pass, at 0.8 V, a short count check from 2^k - 2 through the carry into every high bit k, beside the power run.

### ovela_saff_1

| Pin | Direction | Description |
|---|---|---|
| D | input | data, captured on the rising edge of CLK |
| CLK | input | clock; S and R are precharged while it is low |
| Q | output | stored value, buffered |
| Q_N | output | complement of Q, buffered |
| VDD, VSS | supply | rails on Metal1 |

The cell holds 24 transistors, all sg13_lv_nmos and sg13_lv_pmos at 0.13 um length. S and R are labelled in the layout, so a testbench can probe them in the extracted netlist as `xdut.s` and `xdut.r`. Inner wiring is Metal1 and poly, with five short Metal2 segments (X, the two precharge drains, R to the latch and QI to the Q_N buffer) that the LEF blocks.

## Set-up

You need the tools of the chip machine on your PATH (Magic, Netgen, KLayout, ngspice, tclsh) and the ihp-sg13g2 kit under `PDK_ROOT` (default `/opt/pdk`). Two commands do the rest:

```
make         # draws every cell and writes build/gds, build/mag and build/lef
make test    # redraws, runs the project's own tests, then signoff on the whole library
```

`make lef` copies the abstracts just written over the committed ones in `lef/`. Do this after you change a cell script, because sign-off compares the two.

## Sign-off

The project needs the `signoff` command, which is installed on the chip machine. `make test` runs `signoff run signoff/ovela.toml` and fails unless its last line is `SIGNOFF PASS` or `SIGNOFF OPEN`. Only a last line of `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failing item is listed, with its reason, in `signoff/pending`. That list also holds every cell, bench and view of the library that is not built yet, and CI prints it.

`signoff/ovela.limits.toml` is the locked specification. It is copied from the lock and must not be edited here. `signoff/ovela.toml` includes it and adds the cell list and the paths of the views.

## Drawing a cell

A cell script calls the procedures in `layout/ovela.tcl`, and `layout/draw.tcl` runs it inside Magic and writes the views. The main procedures are listed below.

| Procedure | Use |
|---|---|
| `cell NAME SITES` | starts a cell of a whole number of sites, with VSS and VDD rails over psd and nsd taps, tap contacts at site centres and the NWell |
| `strip n\|p SLOT ITEMS` | draws one diffusion strip from a slot: `c NET` for a contacted region, `d` for a plain shared one, `g NET WIDTH` for a gate |
| `x SLOT` | the x position of a slot, 0.255 um apart (a gate or a contact on each) |
| `wire POINTS`, `path LAYER WIDTH POINTS` | Manhattan Metal1 or any other layer |
| `polycontact X Y ?CAPS?`, `via X Y ?CAPS?` | contacts with the Metal1 end caps left and right or above and below |
| `pin NAME DIRECTION USE X1 Y1 X2 Y2` | labels a pin on its Metal1 and refuses a box that leaves the metal |
| `netlabel NAME X Y` | names an inner net, such as S and R, on its Metal1 |

`finish` also gives every cell the full-width pSD band of the row (1.86 um to 3.60 um), because Magic grows pSD only around the devices and would leave notches against a neighbour. The band is the cell property `MASKHINTS_PSD`, which the kit's GDS output rule adds to pSD; Magic loses the property when the `.mag` is read back, so `finish` sets it just before `gds write` and the band is in the GDS only. The LEF is written by Magic from the same layout, without poly.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/CELL/ | the cell's Magic script |
| layout/ | the shared drawing procedures and the GDS finishing step |
| cdl/, lef/ | the committed schematic and abstract views |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests, with their inputs under tests/cases/ |
| doc/ | the design review |
| scripts/ | the stage timer used by `make test` |
