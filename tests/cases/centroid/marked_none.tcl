# A cell listed as carrying sets without naming one, which the check must refuse

marked centroid_marked
