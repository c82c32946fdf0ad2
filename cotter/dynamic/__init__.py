"""Dynamic-mode runs of the cells for their datasheets."""
