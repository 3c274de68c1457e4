"""zanchop measurement code"""
