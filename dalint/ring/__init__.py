"""Ring oscillators: the ring CSV, transistor rings and their prediction from Liberty tables."""


class RingError(Exception):
    pass
