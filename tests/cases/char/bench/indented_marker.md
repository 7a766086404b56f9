# Characterisation budget

  <!-- profile -->
