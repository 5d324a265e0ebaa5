from .capacitors import mim
from .devices import device, matched_pair
from .rings import guard_ring
from .routing import label, via_stack, wire
from .shapes import Block, Pin

__all__ = ["Block", "Pin", "device", "guard_ring", "label", "matched_pair", "mim", "via_stack", "wire"]
