"""foyfront measurement code."""
