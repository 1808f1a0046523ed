"""Rule table generator and test structures"""
