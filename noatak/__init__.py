"""noatak-clock design scripts: loop model, measurements and bench runner."""
