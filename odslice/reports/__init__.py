"""reports: committed short reports generated from measurements (kit comparison, the list of figures not yet met)."""
