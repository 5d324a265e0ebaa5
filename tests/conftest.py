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


def assert_pins_reach_their_edge(block):
    for pins in block.pins.values():
        for pin in pins:
            assert pin.layer == "met1"
            if pin.reach in ("bottom", "both"):
                assert abs(pin.box.bottom - block.bbox.bottom) < 1e-6
            if pin.reach in ("top", "both"):
                assert abs(pin.box.top - block.bbox.top) < 1e-6


def assert_pins_keep_their_spacing(block):
    """Pins of different nets that reach the same edge lie at least the met1 spacing apart."""
    import itertools

    from hyaline_loop.layout import tech
    pins = [(net, pin) for net, entries in block.pins.items() for pin in entries]
    for (net, one), (other_net, other) in itertools.combinations(pins, 2):
        if net == other_net:
            continue
        gap = max(one.box.left - other.box.right, other.box.left - one.box.right)
        shared = {"top", "both"} if one.reach in ("top", "both") else {"bottom", "both"}
        if other.reach in shared:
            assert gap >= tech.MET1_SPACE - 1e-9, (net, other_net)
