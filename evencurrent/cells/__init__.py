"""Cell families"""
