from .errors import BulkdriveError, CacheError, DeviceError, KitError, MagicError

__all__ = ["BulkdriveError", "CacheError", "DeviceError", "KitError", "MagicError"]
