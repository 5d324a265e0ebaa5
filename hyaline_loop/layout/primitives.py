from .capacitors import mim
from .devices import device, matched_pair, ratioed_pair
from .resistors import resistor_array, unit_ohms
from .rings import guard_ring
from .routing import label, via_stack, wire
from .shapes import Block, Pin

__all__ = ["Block", "Pin", "device", "guard_ring", "label", "matched_pair", "mim", "ratioed_pair",
           "resistor_array", "unit_ohms", "via_stack", "wire"]
