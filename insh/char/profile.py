"""Where the time of characterisation jobs goes, by part of the method."""

PARTS = ("models", "tables", "searches", "long_phases", "confirming", "pulse_widths", "leakage", "other")
HEADS = {"models": "Models", "tables": "Tables", "searches": "Searches, short runs",
         "long_phases": "Searches, long phases", "confirming": "Confirming runs", "pulse_widths": "Pulse widths",
         "leakage": "Leakage", "other": "Process and files"}

TABLE_KINDS = ("delay", "transparent", "clock_energy", "data_energy", "capacitance", "leakage_walk")
SEARCH_KINDS = ("setup", "hold")
CONFIRM_KINDS = ("confirm", "capture")


class ProfileError(ValueError):
    pass


def parts(result):
    """Seconds of one finished job in each part. The job's own time, from its start to its exit, is split among
    the model load, the tasks by kind, the long high phases inside searches, and the rest."""
    try:
        total = result["job_seconds"]
        spent = dict.fromkeys(PARTS, 0.0)
        spent["models"] = result["load_seconds"]
        for item in result["results"]:
            kind, seconds = item["task"]["kind"], item["seconds"]
            if kind in TABLE_KINDS:
                spent["tables"] += seconds
            elif kind in SEARCH_KINDS:
                long = item.get("parts", {}).get("long_phase", 0.0)
                spent["long_phases"] += long
                spent["searches"] += seconds - long
            elif kind in CONFIRM_KINDS:
                spent["confirming"] += seconds
            elif kind == "pulse":
                spent["pulse_widths"] += seconds
            elif kind == "leakage":
                spent["leakage"] += seconds
            else:
                raise ProfileError(f"task kind {kind!r} belongs to no part")
    except (KeyError, TypeError) as error:
        raise ProfileError(f"a job result lacks {error}") from None
    spent["other"] = total - sum(spent.values())
    if spent["other"] < -0.5:
        raise ProfileError(f"the parts add up to {total - spent['other']:.1f} s, more than the job's {total:.1f} s")
    spent["other"] = max(spent["other"], 0.0)
    return {part: round(seconds, 2) for part, seconds in spent.items()}


def rows(summaries):
    """Seconds in each part for every cell and corner of the summaries, with the jobs and transients."""
    found = {}
    for summary in summaries:
        for job in summary["jobs"]:
            key = (job["cell"], job["corner"])
            row = found.setdefault(key, {"jobs": 0, "transients": 0, **dict.fromkeys(PARTS, 0.0)})
            if set(job.get("parts", {})) != set(PARTS):
                raise ProfileError(f"job {job.get('name')} of {key} has no profile of every part")
            row["jobs"] += 1
            row["transients"] += job["transients"]
            for part in PARTS:
                row[part] += job["parts"][part]
    return found


def table(found, order, start):
    """A Markdown table of the rows, one line for each (cell, corner) in order, then the sum, each with how the
    searches started (start)."""
    lines = ["| Cell | Corner | Searches | Jobs | Transients | " + " | ".join(HEADS[part] for part in PARTS)
             + " | All |", "|---|---|---|---|---|" + "---|" * (len(PARTS) + 1)]
    total = {"jobs": 0, "transients": 0, **dict.fromkeys(PARTS, 0.0)}
    for key in order:
        if key not in found:
            raise ProfileError(f"no jobs of {key[0]} at {key[1]}")
        row = found[key]
        for name in total:
            total[name] += row[name]
        lines.append(f"| {key[0]} | {key[1]} | {start} | {row['jobs']} | {row['transients']} | "
                     + " | ".join(f"{row[part]:.0f}" for part in PARTS)
                     + f" | {sum(row[part] for part in PARTS):.0f} |")
    lines.append(f"| all | | {start} | {total['jobs']} | {total['transients']} | "
                 + " | ".join(f"{total[part]:.0f}" for part in PARTS)
                 + f" | {sum(total[part] for part in PARTS):.0f} |")
    return lines
