from elect.blocks.ota3 import Ota3

__all__ = ["Ota3"]
