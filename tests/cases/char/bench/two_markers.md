# Characterisation budget

<!-- profile -->

<!-- profile -->
