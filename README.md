# Betrim

Work in progress.
