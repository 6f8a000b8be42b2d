from .nfet import nfet_01v8
from .pfet import pfet_01v8_lvt

__all__ = ["nfet_01v8", "pfet_01v8_lvt"]
