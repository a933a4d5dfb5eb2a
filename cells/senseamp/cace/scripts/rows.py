import math

# CACE calls postprocess once for each corner with the values that its runs
# wrote, all samples of a collated run together, and keeps the names that the
# datasheet lists among script_variables. A value that a run did not write
# fails here, so that no statistic is taken over fewer samples.


def postprocess(results, conditions):
    samples = conditions.get("seed")
    reduced = {}
    for name, values in results.items():
        if not values:
            raise ValueError(f"no value of {name} at {conditions.get('corner')}")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"a value of {name} at {conditions.get('corner')} is not finite")
        if isinstance(samples, list) and len(values) != len(samples):
            raise ValueError(f"{len(values)} values of {name} from {len(samples)} samples")
        reduced[f"{name}_greatest"] = [max(values)]
        reduced[f"{name}_least"] = [min(values)]
        reduced[f"{name}_extreme"] = [max(values, key=abs)]
        if len(values) > 1:
            mean = sum(values) / len(values)
            # the sample's sigma, with n - 1, as signoff takes it
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
            reduced[f"{name}_sigma"] = [sigma]
            reduced[f"{name}_low"] = [mean - 3 * sigma]
            reduced[f"{name}_high"] = [mean + 3 * sigma]
    return reduced
