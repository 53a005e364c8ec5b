"""Stand-in files for the decks that the benches prepare, shared by the bench tests."""

CELLS = ["vfc_bias", "vfc_vtoi", "vfc_cdc", "vfc_trim", "vfc_comp_n", "vfc_comp_p", "vfc_buf"]


def stub_files(folder, models=""):
    """A corner header (with the model lines given) and a netlist that lists every cell."""
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends {cell}\n" for cell in CELLS))
    header = folder / "header.spice"
    header.write_text(models + ".param vdd=3.3\n.param vdd_core=1.2\n")
    return header, netlist
