"""CPU time of a bench."""

import resource


def cpu_seconds():
    """CPU seconds of this process and every tool it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total
