# Offset sigma over mismatch samples

import statistics


def postprocess(results, conditions):
    # Take the sample standard deviation, as the sign-off does
    return {"vos_sigma": [statistics.stdev(results["vos"])]}
