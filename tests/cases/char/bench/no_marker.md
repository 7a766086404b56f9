# Characterisation budget

The time of each job is split by part of the method.
