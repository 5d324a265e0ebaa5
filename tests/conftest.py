# imported first, so that its one-thread settings reach numpy before any test loads it
import hyaline_loop  # noqa: F401


def built_design(folder, sizes="sizes/ota.toml"):
    """The design parameter file and the ota netlist of the sizes, written into folder, and the parameters read
    back: the inputs of a bench deck that a test runs on the schematic."""
    from hyaline_loop.blocks import design, netlist
    parameters = design.build(sizes, "sizes/ota.record.toml", "sizes/ctdsm.loop.toml", "signoff/ctdsm.limits.toml",
                              folder / "design.spice")
    cell = netlist.build("ota", "xschem/ota.sch", sizes, folder / "ota.spice")
    return parameters, cell, design.read(parameters)
