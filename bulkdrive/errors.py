class BulkdriveError(Exception):
    pass


class DeviceError(BulkdriveError):
    pass


class MagicError(BulkdriveError):
    pass


class CacheError(BulkdriveError):
    pass


class KitError(BulkdriveError):
    pass


class SimError(BulkdriveError):
    pass


class StudyError(BulkdriveError):
    pass


class SchematicError(BulkdriveError):
    pass


class HandCheckError(BulkdriveError):
    pass


class AcceptanceError(BulkdriveError):
    pass


class LoopError(BulkdriveError):
    pass


class PictureError(BulkdriveError):
    pass
