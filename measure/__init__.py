"""plumram measurement code: static noise margin and data retention voltage from butterfly curves."""
