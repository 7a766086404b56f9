# Characterisation budget

The time of each job is split by part of the method.

<!-- profile -->

The seeded runs start each search from the values that the new runs found.
