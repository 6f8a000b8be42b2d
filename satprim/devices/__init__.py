from .pfet import pfet_01v8_lvt

__all__ = ["pfet_01v8_lvt"]
